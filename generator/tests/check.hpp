// ---------------------------------------------------------------------------
// check.hpp
// Minimal assertions for the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <cstdlib>
#include <iostream>
#include <string>

namespace thx::test {

inline int& failures() {
    static int count = 0;
    return count;
}

inline void check(bool condition, const std::string& what, const char* file, int line) {
    if (condition) return;
    ++failures();
    std::cerr << file << ":" << line << ": check failed: " << what << "\n";
}

// True when f throws Exception; its message goes to *message
template <typename Exception, typename F>
bool throws(F f, std::string* message = nullptr) {
    try {
        f();
    } catch (const Exception& error) {
        if (message) *message = error.what();
        return true;
    } catch (...) {
        return false;
    }
    return false;
}

inline int finish(const char* name) {
    if (failures() == 0) {
        std::cout << name << ": all checks passed\n";
        return EXIT_SUCCESS;
    }
    std::cout << name << ": " << failures() << " checks failed\n";
    return EXIT_FAILURE;
}

}  // namespace thx::test

#define CHECK(condition) ::thx::test::check((condition), #condition, __FILE__, __LINE__)
