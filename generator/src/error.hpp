// ---------------------------------------------------------------------------
// error.hpp
// Generator error with the cause named
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace thx {

struct GeneratorError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace thx
