#include "jevra/cell.hpp"
#include "jevra/gds.hpp"
#include "jevra/lef.hpp"
#include "jevra/rules.hpp"
#include "jevra/spice.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>

namespace fs = std::filesystem;
using namespace jevra;

namespace {

int usage() {
    std::cerr << "usage: jv-cell --rules RULES --cell NAME --dir CELLDIR --gds OUT.gds --lef OUT.lef --place OUT.json\n";
    return 2;
}

void write_place(const std::string& path, const Placement& plan, const CellView& view) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "{\n  \"cell\": \"" << plan.cell << "\",\n  \"sites\": " << plan.sites
        << ",\n  \"width_um\": " << um(view.width) << ",\n  \"source\": \"placement file\",\n"
        << "  \"solver\": null,\n  \"gates\": [";
    for (size_t k = 0; k < plan.gates.size(); ++k) {
        const auto& g = plan.gates[k];
        out << (k ? ", " : "") << "{\"column\": " << g.column << ", \"n\": \"" << g.n << "\", \"p\": \"" << g.p
            << "\", \"split\": " << (g.split ? "true" : "false") << "}";
    }
    out << "],\n  \"contacts\": [";
    for (size_t k = 0; k < plan.contacts.size(); ++k) {
        const auto& c = plan.contacts[k];
        out << (k ? ", " : "") << "{\"column\": " << c.column << ", \"n\": \"" << c.n << "\", \"p\": \"" << c.p << "\"}";
    }
    out << "]\n}\n";
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    for (int k = 1; k + 1 < argc; k += 2) args[argv[k]] = argv[k + 1];
    if (argc % 2 == 0) return usage();
    for (const char* key : {"--rules", "--cell", "--dir", "--gds", "--lef", "--place"})
        if (!args.count(key)) return usage();
    try {
        Rules rules = Rules::load(args["--rules"]);
        const std::string name = args["--cell"];
        const fs::path dir = args["--dir"];
        Placement plan = read_placement((dir / (name + ".toml")).string());
        plan.cell = name;
        Subcircuit sch = read_subcircuit((dir / (name + ".spice")).string(), name);
        CellView view = build_cell(plan, sch, rules);
        for (const char* key : {"--gds", "--lef", "--place"}) {
            auto parent = fs::path(args[key]).parent_path();
            if (!parent.empty()) fs::create_directories(parent);
        }
        write_gds(args["--gds"], view.layout);
        write_lef(args["--lef"], view, name, rules.text("site"), "jv-cell from " + (dir / (name + ".toml")).string());
        write_place(args["--place"], plan, view);
    } catch (const std::exception& e) {
        std::cerr << "jv-cell: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
