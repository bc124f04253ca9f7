#include "check.hpp"

#include "jevra/pcell.hpp"
#include "jevra/rules.hpp"

#include <filesystem>

using namespace jevra;

namespace fs = std::filesystem;

// Cases of bugs found in the core, kept after their fix
int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_found_bugs CASE RULES CASES_DIR\n";
        return 2;
    }
    const std::string name = argv[1];
    const fs::path cases = argv[3];
    if (name == "rules_non_finite") {
        const std::string path = (cases / "rules_nan.toml").string();
        testing::throws_naming<RuleError>([&] { Rules::load(path); }, {"'li.1'", path}, "nan as a length");
    } else if (name == "tap_grid_names_parameter") {
        Rules rules = Rules::load(argv[2]);
        testing::throws_naming<ParameterError>([&] { tap(TapParams{true, 0.1725, 0.41}, rules, "ntap"); },
                                               {" w = ", "grid"}, "off-grid tap width");
        testing::throws_naming<ParameterError>([&] { tap(TapParams{true, 0.17, 0.4125}, rules, "ntap"); },
                                               {" h = ", "grid"}, "off-grid tap height");
    } else {
        std::cerr << "test_found_bugs: no case " << name << "\n";
        return 2;
    }
    return testing::result(name.c_str());
}
