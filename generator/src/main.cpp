// ---------------------------------------------------------------------------
// main.cpp
// thxgen command line
// ---------------------------------------------------------------------------
#include "abutment.hpp"
#include "builder.hpp"
#include "error.hpp"
#include "gds_writer.hpp"
#include "lef_writer.hpp"
#include "netlist.hpp"
#include "recipe.hpp"
#include "screen.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <string>

namespace {

const char* usage =
    "usage: thxgen --cdl CELL.cdl --recipe CELL.recipe --gds OUT.gds --lef OUT.lef\n"
    "       thxgen --sites OUT.lef\n";

int print_violations(const std::string& where, const std::vector<thx::Violation>& violations) {
    for (const auto& violation : violations)
        std::cerr << "thxgen: " << where << ": " << violation.rule << " at (" << violation.where.x0 << ", "
                  << violation.where.y0 << ", " << violation.where.x1 << ", " << violation.where.y1
                  << ") nm: " << violation.text << "\n";
    return static_cast<int>(violations.size());
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) {
            std::cerr << usage;
            return 2;
        }
        options[key.substr(2)] = argv[++i];
    }

    try {
        // Sites
        if (options.count("sites")) {
            if (options.size() != 1) throw thx::GeneratorError("--sites takes no other option");
            std::ofstream file(options["sites"]);
            if (!file) throw thx::GeneratorError(options["sites"] + ": cannot write");
            file << thx::site_lef_text();
            if (!file) throw thx::GeneratorError(options["sites"] + ": write failed");
            return 0;
        }
        for (const char* key : {"cdl", "recipe", "gds", "lef"})
            if (!options.count(key)) {
                std::cerr << "thxgen: --" << key << " is missing\n" << usage;
                return 2;
            }
        if (options.size() != 4) {
            std::cerr << usage;
            return 2;
        }

        // Build
        auto recipe = thx::read_recipe(options["recipe"]);
        auto netlist = thx::read_cdl(options["cdl"], recipe.cell);
        thx::BuildReport report;
        auto cell = thx::build_cell(netlist, recipe, report);

        // Screen alone and abutted
        int faults = print_violations(cell.name, thx::screen(cell));
        for (const auto& pair : thx::abutment_pairs(cell))
            faults += print_violations(cell.name + ", " + pair.name, thx::screen(pair.layout));
        if (faults > 0)
            throw thx::GeneratorError(cell.name + ": " + std::to_string(faults) + " screen violations, no GDS written");

        // Both views pass their own checks before either file is written
        auto gds = thx::gds_bytes(cell);
        auto lef = thx::lef_text(cell);
        try {
            thx::write_gds_bytes(gds, options["gds"]);
            thx::write_lef_text(lef, options["lef"]);
        } catch (const std::exception&) {
            std::remove(options["gds"].c_str());
            std::remove(options["lef"].c_str());
            throw;
        }

        std::cout << cell.name << ": " << report.width_sites << " sites ("
                  << report.width_sites * 0.48 << " um), " << report.columns << " columns, routed in "
                  << report.route_iterations << " iterations\n";
        for (const auto& line : report.lines) std::cout << "  " << line << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "thxgen: " << error.what() << "\n";
        return 1;
    }
}
