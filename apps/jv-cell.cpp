#include "jevra/cell.hpp"
#include "jevra/gds.hpp"
#include "jevra/lef.hpp"
#include "jevra/rules.hpp"

#include <filesystem>
#include <iostream>
#include <map>

namespace fs = std::filesystem;
using namespace jevra;

namespace {

int usage() {
    std::cerr << "usage: jv-cell --rules RULES --cell NAME --placement SET.json --gds OUT.gds --lef OUT.lef [--spice OUT.spice]\n"
                 "       jv-cell --rules RULES --cell NAME --tap TAP.toml --gds OUT.gds --lef OUT.lef\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    if (argc % 2 == 0) return usage();
    for (int k = 1; k + 1 < argc; k += 2) {
        std::string key = argv[k];
        if (key != "--rules" && key != "--cell" && key != "--placement" && key != "--tap" && key != "--gds" && key != "--lef" &&
            key != "--spice")
            return usage();
        if (args.count(key)) {
            std::cerr << "jv-cell: option " << key << " is given twice\n";
            return 2;
        }
        args[key] = argv[k + 1];
    }
    for (const char* key : {"--rules", "--cell", "--gds", "--lef"})
        if (!args.count(key)) return usage();
    if (args.count("--placement") == args.count("--tap")) return usage();
    if (args.count("--spice") && !args.count("--placement")) {
        std::cerr << "jv-cell: --spice writes the diffusion of a placed cell; the tap has none\n";
        return 2;
    }
    try {
        Rules rules = Rules::load(args["--rules"]);
        const std::string name = args["--cell"];
        CellView view{Layout(name), {}, {}, 0, 0, false, {}, {}, {}};
        std::string source;
        if (args.count("--tap")) {
            source = args["--tap"];
            view = build_tap(name, read_tap(source), rules);
        } else {
            source = args["--placement"];
            Placement plan = read_placement(source);
            FootprintSet set = footprint_set(plan.set, plan.members, plan.schematics);
            view = build_cell(plan, set, name, rules);
        }
        for (const char* key : {"--gds", "--lef", "--spice"}) {
            if (!args.count(key)) continue;
            auto parent = fs::path(args[key]).parent_path();
            if (!parent.empty()) fs::create_directories(parent);
        }
        write_gds(args["--gds"], view.layout);
        write_lef(args["--lef"], view, name, rules.text("site"), "jv-cell from " + source);
        if (args.count("--spice")) write_diffusion_spice(args["--spice"], view, "jv-cell from " + source);
    } catch (const std::exception& e) {
        std::cerr << "jv-cell: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
