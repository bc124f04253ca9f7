#include "jevra/place.hpp"
#include "jevra/rules.hpp"

#include <z3++.h>

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
using namespace jevra;

namespace {

int usage() {
    std::cerr << "usage: jv-place --rules RULES --set NAME --member CELL=SCHEMATIC [--member CELL=SCHEMATIC]\n"
                 "                --rlimit COUNT [--seed N] [--out SET.json] [--sites N] [--pin PLACEMENT.json] [--short NET ...] [--columns N]\n";
    return 2;
}

unsigned long long count_of(const std::string& key, const std::string& text) {
    size_t used = 0;
    unsigned long long v = 0;
    try {
        v = std::stoull(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty() || text[0] == '-')
        throw std::runtime_error(key + " '" + text + "' is not a whole count");
    return v;
}

std::string answer_json(const Answer& a) {
    std::ostringstream s;
    s << "{\"sites\": " << a.sites << ", \"answer\": \"" << a.result << "\", \"rlimit_spent\": " << a.spent << "}";
    return s.str();
}

std::string wiring_json(const Answer& a, const std::vector<std::string>& nets) {
    std::ostringstream s;
    s << "{\"nets\": [";
    for (size_t k = 0; k < nets.size(); ++k) s << (k ? ", " : "") << "\"" << nets[k] << "\"";
    s << "], \"sites\": " << a.sites << ", \"least\": " << a.columns << ", \"answers\": [";
    for (size_t k = 0; k < a.bound.size(); ++k) {
        const BoundAnswer& b = a.bound[k];
        s << (k ? ", " : "") << "{\"bound\": ";
        if (b.bound < 0) s << "null";
        else s << b.bound;
        s << ", \"answer\": \"" << b.result << "\"";
        if (b.columns >= 0) s << ", \"columns\": " << b.columns;
        s << ", \"rlimit_spent\": " << b.spent << "}";
    }
    s << "]}";
    return s.str();
}

void report_bound(const std::string& set, const Answer& a) {
    for (const auto& b : a.bound) {
        std::string bound = b.bound < 0 ? "no bound" : "at most " + std::to_string(b.bound) + " columns";
        std::fprintf(stderr, "jv-place: %s at %d sites, short nets %s: %s", set.c_str(), a.sites, bound.c_str(), b.result.c_str());
        if (b.columns >= 0) std::fprintf(stderr, " with %d", b.columns);
        std::fprintf(stderr, ", rlimit %llu spent, %zu checks, %zu cuts, %.2f s\n", b.spent, b.checks, b.cuts, b.seconds);
    }
}

void unknown_bound(const std::string& set, const Answer& a, unsigned long long rlimit) {
    throw std::runtime_error(set + " at " + std::to_string(a.sites) + " sites: z3 answered unknown (" + a.reason +
                             ") within rlimit " + std::to_string(rlimit) + "; the short nets' columns are not shown least");
}

void report(const std::string& set, const Answer& a) {
    std::fprintf(stderr, "jv-place: %s at %d sites: %s, rlimit %llu spent, %zu checks, %zu cuts, %.2f s\n", set.c_str(), a.sites,
                 a.result.c_str(), a.spent, a.checks, a.cuts, a.seconds);
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    std::vector<std::string> members, schematics;
    ShortNets short_nets;
    for (int k = 1; k < argc; k += 2) {
        std::string key = argv[k];
        if (k + 1 >= argc) return usage();
        std::string value = argv[k + 1];
        if (key == "--short") {
            short_nets.nets.push_back(value);
            continue;
        }
        if (key == "--member") {
            auto eq = value.find('=');
            if (eq == std::string::npos || eq == 0 || eq + 1 == value.size()) {
                std::cerr << "jv-place: --member is CELL=SCHEMATIC, not '" << value << "'\n";
                return 2;
            }
            members.push_back(value.substr(0, eq));
            schematics.push_back(value.substr(eq + 1));
            continue;
        }
        if (key != "--rules" && key != "--set" && key != "--rlimit" && key != "--seed" && key != "--out" && key != "--sites" &&
            key != "--pin" && key != "--columns")
            return usage();
        if (args.count(key)) {
            std::cerr << "jv-place: option " << key << " is given twice\n";
            return 2;
        }
        args[key] = value;
    }
    if (!args.count("--rules") || !args.count("--set") || !args.count("--rlimit") || members.empty()) return usage();
    if (!args.count("--out") && !args.count("--sites")) return usage();
    const std::string set_name = args["--set"];
    try {
        Rules rules = Rules::load(args["--rules"]);
        FootprintSet set = footprint_set(set_name, members, schematics);
        if (args.count("--columns")) {
            if (short_nets.nets.empty()) throw std::runtime_error("--columns bounds the short nets, and no --short names one");
            short_nets.start = static_cast<int>(count_of("--columns", args["--columns"]));
            if (short_nets.start < 1) throw std::runtime_error("--columns must be 1 or more");
        }
        SolveLimits limits;
        limits.rlimit = count_of("--rlimit", args["--rlimit"]);
        limits.seed = args.count("--seed") ? static_cast<unsigned>(count_of("--seed", args["--seed"])) : 1;
        if (limits.rlimit == 0 || limits.rlimit > 4294967295ULL)
            throw std::runtime_error("--rlimit must be a count from 1 to 4294967295, the range of z3's rlimit");

        // ONE WIDTH
        if (args.count("--sites")) {
            int sites = static_cast<int>(count_of("--sites", args["--sites"]));
            if (sites < 1) throw std::runtime_error("--sites must be 1 or more");
            std::vector<Element> pinned;
            if (args.count("--pin")) {
                Placement frozen = read_placement(args["--pin"]);
                if (frozen.sites != sites)
                    throw std::runtime_error(args["--pin"] + " is " + std::to_string(frozen.sites) + " sites wide, not " +
                                             std::to_string(sites));
                pinned = frozen.elements;
            }
            Model model;
            Answer a = solve(rules, set, sites, limits, pinned, &model, short_nets);
            report(set_name, a);
            report_bound(set_name, a);
            std::fprintf(stderr, "jv-place: %zu elements, %zu conflicts, %zu variables\n", model.elements, model.conflicts,
                         model.variables);
            if (a.result == "unknown") {
                std::cerr << "jv-place: " << set_name << " at " << sites << " sites: z3 answered unknown (" << a.reason
                          << ") within rlimit " << limits.rlimit << "\n";
                return 1;
            }
            if (!short_nets.nets.empty() && a.result == "sat")
                std::fprintf(stderr, "jv-place: %s at %d sites: the short nets span %d columns at least\n", set_name.c_str(), sites,
                             a.columns);
            if (a.result == "unsat") {
                std::cerr << "jv-place: " << set_name << " at " << sites << " sites: unsat, no placement fits\n";
                return 1;
            }
            if (args.count("--out")) {
                Placement p;
                p.set = set_name, p.members = members, p.schematics = schematics, p.sites = sites;
                p.elements = runs_of(a.elements, level_table(rules));
                write_placement(args["--out"], p);
            }
            return 0;
        }

        // LEAST WIDTH
        // Each row's fingers side by side with a contact between every two need F + 2 sites,
        // so the search starts there and proves the width below the first sat answer unsat
        int fingers[2] = {0, 0};
        for (const auto& d : set.devices) fingers[d.pmos]++;
        const int start = std::max(fingers[0], fingers[1]) + 2, stop = start + 4;
        std::vector<Answer> answers;
        int found = 0;
        for (int sites = start; sites <= stop && !found; ++sites) {
            Answer a = solve(rules, set, sites, limits, {}, nullptr, short_nets);
            report(set_name, a);
            report_bound(set_name, a);
            if (a.result == "unknown" && !a.bound.empty()) unknown_bound(set_name, a, limits.rlimit);
            answers.push_back(a);
            if (a.result == "unknown")
                throw std::runtime_error(set_name + " at " + std::to_string(sites) + " sites: z3 answered unknown (" + a.reason +
                                         ") within rlimit " + std::to_string(limits.rlimit));
            if (a.result == "sat") found = sites;
        }
        if (!found)
            throw std::runtime_error(set_name + ": every width from " + std::to_string(start) + " to " + std::to_string(stop) +
                                     " sites is unsat: no placement fits");
        for (int sites = found - 1; sites >= 1; --sites) {
            bool answered = false;
            for (const auto& a : answers) answered = answered || a.sites == sites;
            if (answered) break;
            Answer a = solve(rules, set, sites, limits);
            report(set_name, a);
            answers.push_back(a);
            if (a.result == "unknown")
                throw std::runtime_error(set_name + " at " + std::to_string(sites) + " sites: z3 answered unknown (" + a.reason +
                                         ") within rlimit " + std::to_string(limits.rlimit) +
                                         "; the width above it is not shown least");
            if (a.result == "unsat") break;
            found = sites;
        }
        Answer* best = nullptr;
        for (auto& a : answers)
            if (a.sites == found) best = &a;
        // a narrower width found on the way down is bounded again
        if (!short_nets.nets.empty() && best->bound.empty()) {
            Answer a = solve(rules, set, found, limits, {}, nullptr, short_nets);
            report(set_name, a);
            report_bound(set_name, a);
            if (a.result == "unknown") unknown_bound(set_name, a, limits.rlimit);
            if (a.result != "sat") throw std::runtime_error(set_name + " at " + std::to_string(found) + " sites: sat once and " + a.result + " again");
            *best = a;
        }
        Placement p;
        p.set = set_name, p.members = members, p.schematics = schematics, p.sites = found;
        p.elements = runs_of(best->elements, level_table(rules));
        unsigned major, minor, build, revision;
        Z3_get_version(&major, &minor, &build, &revision);
        std::ostringstream solver;
        solver << "{\"z3\": \"" << major << "." << minor << "." << build << "\", \"seed\": " << limits.seed
               << ", \"rlimit\": " << limits.rlimit << ", \"least\": " << found << ", \"answers\": [";
        std::sort(answers.begin(), answers.end(), [](const Answer& a, const Answer& b) { return a.sites > b.sites; });
        for (size_t k = 0; k < answers.size(); ++k) solver << (k ? ", " : "") << answer_json(answers[k]);
        solver << "]";
        if (!short_nets.nets.empty()) solver << ", \"wiring\": " << wiring_json(*best, short_nets.nets);
        solver << "}";
        p.solver = solver.str();
        auto parent = fs::path(args["--out"]).parent_path();
        if (!parent.empty()) fs::create_directories(parent);
        write_placement(args["--out"], p);
    } catch (const std::exception& e) {
        std::cerr << "jv-place: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
