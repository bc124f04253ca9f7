#include "jevra/place.hpp"
#include "jevra/rules.hpp"

#include <boost/json.hpp>
#include <z3++.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;
namespace json = boost::json;
using namespace jevra;

namespace {

int usage() {
    std::cerr << "usage: jv-place --rules RULES --set NAME --member CELL=SCHEMATIC [--member CELL=SCHEMATIC] --rlimit COUNT\n"
                 "                [--seeds N,N,...] [--net NET ... [--columns N --bound AF --proof unit|95|none]]\n"
                 "                [--sites N [--pin PLACEMENT.json] | --width N] [--out SET.json]\n"
                 "       jv-place --budget COUNT --placement SET.json [--placement SET.json ...]\n";
    return 2;
}

const std::string kAgain = "; run `make place-search` and commit the figures that it prints";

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

std::vector<unsigned> seeds_of(const std::string& text) {
    std::vector<unsigned> seeds;
    std::stringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) {
        unsigned long long s = 0;
        try {
            s = count_of("seed", item);
        } catch (const std::exception& e) {
            throw std::runtime_error("--seeds '" + text + "' is not a list of seeds: " + e.what());
        }
        if (s > 4294967295ULL) throw std::runtime_error("--seeds: seed " + item + " is past z3's range");
        seeds.push_back(static_cast<unsigned>(s));
    }
    if (seeds.empty() || text.back() == ',') throw std::runtime_error("--seeds '" + text + "' is not a list of seeds");
    return seeds;
}

// REPORT
std::string tries_json(const std::vector<Try>& tries) {
    std::ostringstream s;
    s << "[";
    for (size_t k = 0; k < tries.size(); ++k)
        s << (k ? ", " : "") << "{\"seed\": " << tries[k].seed << ", \"answer\": \"" << tries[k].result
          << "\", \"rlimit_spent\": " << tries[k].spent << "}";
    s << "]";
    return s.str();
}

std::string answer_json(const Answer& a) {
    std::ostringstream s;
    s << "{\"sites\": " << a.sites << ", \"answer\": \"" << a.result << "\", \"seed\": " << a.seed
      << ", \"rlimit_spent\": " << a.spent << ", \"tries\": " << tries_json(a.tries) << "}";
    return s.str();
}

std::string proof_json(long long proved, const std::string& proof, long long estimate) {
    std::ostringstream s;
    s << "{\"proof\": \"" << (proof.empty() ? "not asked" : proof) << "\"";
    if (!proof.empty()) {
        char gap[32];
        std::snprintf(gap, sizeof gap, "%.4f", estimate > 0 ? double(estimate - proved) / double(estimate) : 0.0);
        s << ", \"proved_aF\": " << proved << ", \"gap\": " << (proof == "none" ? "null" : gap);
    }
    s << "}";
    return s.str();
}

std::string objective_json(const Answer& a, const std::vector<std::string>& nets) {
    std::ostringstream s;
    s << "{\"nets\": [";
    for (size_t k = 0; k < nets.size(); ++k) s << (k ? ", " : "") << "\"" << nets[k] << "\"";
    s << "], \"sites\": " << a.sites << ", \"columns\": " << a.columns << ", \"least_columns\": ";
    if (a.least_columns < 0) s << "null";
    else s << a.least_columns;
    s << ", \"estimate_aF\": " << a.estimate << ", \"nets_aF\": {";
    size_t k = 0;
    for (const auto& [net, value] : a.nets) s << (k++ ? ", " : "") << "\"" << net << "\": " << value;
    s << "}, \"within_columns\": " << proof_json(a.proved, a.proof, a.estimate)
      << ", \"everywhere\": " << proof_json(a.everywhere_proved, a.everywhere_proof, a.estimate) << ", \"answers\": [";
    for (size_t j = 0; j < a.bound.size(); ++j) {
        const BoundAnswer& b = a.bound[j];
        s << (j ? ", " : "") << "{\"columns\": ";
        if (b.columns < 0) s << "null";
        else s << b.columns;
        s << ", \"bound_aF\": ";
        if (b.bound < 0) s << "null";
        else s << b.bound;
        s << ", \"answer\": \"" << b.result << "\"";
        if (b.spanned >= 0) s << ", \"spanned\": " << b.spanned;
        if (b.estimate >= 0) s << ", \"estimate_aF\": " << b.estimate;
        s << ", \"seed\": " << b.seed << ", \"rlimit_spent\": " << b.spent << ", \"tries\": " << tries_json(b.tries) << "}";
    }
    s << "]}";
    return s.str();
}

unsigned long long spent_of(const Answer& a) {
    unsigned long long sum = a.spent;
    for (const auto& b : a.bound) sum += b.spent;
    return sum;
}

void report(const std::string& set, const Answer& a) {
    std::fprintf(stderr, "jv-place: %s at %d sites: %s", set.c_str(), a.sites, a.result.c_str());
    if (a.result != "unknown") std::fprintf(stderr, " with seed %u", a.seed);
    std::fprintf(stderr, ", rlimit %llu spent, %zu checks, %zu cuts, %.2f s\n", a.spent, a.checks, a.cuts, a.seconds);
    for (const auto& b : a.bound) {
        std::string asked = "no bound";
        if (b.bound >= 0) asked = "at most " + std::to_string(b.bound) + " aF" + (b.columns >= 0 ? " within " + std::to_string(b.columns) + " columns" : " anywhere");
        else if (b.columns >= 0) asked = "at most " + std::to_string(b.columns) + " columns";
        std::fprintf(stderr, "jv-place: %s at %d sites, %s: %s", set.c_str(), a.sites, asked.c_str(), b.result.c_str());
        if (b.result == "sat") std::fprintf(stderr, " with %d columns and %lld aF", b.spanned, b.estimate);
        const bool asked_one = b.bound >= 0 || b.columns >= 0;
        if (b.result != "unknown" && asked_one) std::fprintf(stderr, ", seed %u", b.seed);
        if (asked_one)
            std::fprintf(stderr, ", rlimit %llu spent, %zu checks, %zu cuts, %.2f s", b.spent, b.checks, b.cuts, b.seconds);
        std::fprintf(stderr, "\n");
    }
}

std::string unknown_text(const std::string& set, const Answer& a, const SolveLimits& limits) {
    std::string seeds;
    for (unsigned s : limits.seeds) seeds += (seeds.empty() ? "" : ",") + std::to_string(s);
    return set + " at " + std::to_string(a.sites) + " sites: z3 answered unknown (" + a.reason + ") within rlimit " +
           std::to_string(limits.rlimit) + " with each of seeds " + seeds;
}

// The bound is ours, not the specification's: an answer under it that z3 leaves unknown
// keeps the best placement found and says so
void report_objective(const std::string& set, const Answer& a) {
    if (a.bound.empty()) return;
    auto words = [](const std::string& proof) {
        return proof == "unit" ? "one unit under it is unsat" : proof == "95" ? "95 % of it is unsat" : "unproved";
    };
    std::fprintf(stderr, "jv-place: %s at %d sites: the nets span %d columns", set.c_str(), a.sites, a.columns);
    if (a.least_columns == a.columns) std::fprintf(stderr, ", the least");
    std::fprintf(stderr, "; estimate %lld aF, within the columns %s\n", a.estimate, words(a.proof));
    if (!a.everywhere_proof.empty())
        std::fprintf(stderr, "jv-place: %s at %d sites: over every placement of the width, %s\n", set.c_str(), a.sites,
                     words(a.everywhere_proof));
    for (const auto& b : a.bound)
        if (b.result == "unknown")
            std::fprintf(stderr, "jv-place: %s at %d sites: z3 answered unknown under a bound of %s\n", set.c_str(), a.sites,
                         b.bound >= 0 ? (std::to_string(b.bound) + " aF").c_str() : (std::to_string(b.columns) + " columns").c_str());
}

void write(const std::string& path, const std::string& set_name, const std::vector<std::string>& members,
           const std::vector<std::string>& schematics, const Rules& rules, const SolveLimits& limits, const Answer& best,
           const std::vector<Answer>& answers, const Objective& objective) {
    Placement p;
    p.set = set_name, p.members = members, p.schematics = schematics, p.sites = best.sites;
    p.elements = runs_of(best.elements, level_table(rules));
    unsigned major, minor, build, revision;
    Z3_get_version(&major, &minor, &build, &revision);
    std::ostringstream solver;
    solver << "{\"z3\": \"" << major << "." << minor << "." << build << "\", \"seeds\": [";
    for (size_t k = 0; k < limits.seeds.size(); ++k) solver << (k ? ", " : "") << limits.seeds[k];
    solver << "], \"rlimit\": " << limits.rlimit << ", \"least\": " << best.sites << ", \"answers\": [";
    unsigned long long spent = 0;
    for (size_t k = 0; k < answers.size(); ++k) {
        solver << (k ? ", " : "") << answer_json(answers[k]);
        spent += spent_of(answers[k]);
    }
    solver << "]";
    if (!objective.nets.empty()) solver << ", \"objective\": " << objective_json(best, objective.nets);
    solver << ", \"rlimit_spent\": " << spent << "}";
    p.solver = solver.str();
    auto parent = fs::path(path).parent_path();
    if (!parent.empty()) fs::create_directories(parent);
    write_placement(path, p);
}

// BUDGET
// The summed rlimit of every answer of the build's placements, against the build's cap
int budget(const std::string& count, const std::vector<std::string>& placements) {
    unsigned long long cap = 0, sum = 0;
    try {
        cap = count_of("--budget", count);
        if (cap == 0) throw std::runtime_error("--budget must be 1 or more");
        if (placements.empty()) throw std::runtime_error("--budget sums the placements, and no --placement names one");
        for (const auto& path : placements) {
            Placement p = read_placement(path);
            json::value solver = p.solver.empty() ? json::value() : json::parse(p.solver);
            const json::value* spent = solver.is_object() ? solver.as_object().if_contains("rlimit_spent") : nullptr;
            if (!spent || !(spent->is_uint64() || (spent->is_int64() && spent->as_int64() >= 0)))
                throw std::runtime_error(path + ": no whole 'rlimit_spent' in its solver record");
            unsigned long long v = spent->is_uint64() ? spent->as_uint64() : static_cast<unsigned long long>(spent->as_int64());
            std::printf("jv-place: %s: rlimit %llu spent\n", path.c_str(), v);
            sum += v;
        }
    } catch (const std::exception& e) {
        std::cerr << "jv-place: " << e.what() << "\n";
        return 1;
    }
    std::printf("jv-place: every placement together: rlimit %llu spent of the build's %llu\n", sum, cap);
    if (sum > cap) {
        std::cerr << "jv-place: the placements spent rlimit " << sum << ", past the build's " << cap << "\n";
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    std::vector<std::string> members, schematics, placements;
    Objective objective;
    for (int k = 1; k < argc; k += 2) {
        std::string key = argv[k];
        if (k + 1 >= argc) return usage();
        std::string value = argv[k + 1];
        if (key == "--net") {
            objective.nets.push_back(value);
            continue;
        }
        if (key == "--placement") {
            placements.push_back(value);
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
        if (key != "--rules" && key != "--set" && key != "--rlimit" && key != "--seeds" && key != "--out" && key != "--sites" &&
            key != "--pin" && key != "--bound" && key != "--proof" && key != "--width" && key != "--budget" && key != "--columns")
            return usage();
        if (args.count(key)) {
            std::cerr << "jv-place: option " << key << " is given twice\n";
            return 2;
        }
        args[key] = value;
    }
    if (args.count("--budget")) {
        if (args.size() > 2 || (args.size() == 2 && !args.count("--rules")) || !members.empty() || !objective.nets.empty())
            return usage();
        return budget(args["--budget"], placements);
    }
    if (!placements.empty()) return usage();
    if (!args.count("--rules") || !args.count("--set") || !args.count("--rlimit") || members.empty()) return usage();
    if (!args.count("--out") && !args.count("--sites")) return usage();
    const std::string set_name = args["--set"];
    try {
        if (args.count("--sites") && args.count("--width")) throw std::runtime_error("--sites and --width cannot be given together");
        Rules rules = Rules::load(args["--rules"]);
        FootprintSet set = footprint_set(set_name, members, schematics);
        if (args.count("--bound") != args.count("--proof") || (args.count("--bound") && !args.count("--columns")))
            throw std::runtime_error("--bound goes with --columns and --proof: the committed columns, estimate and proof");
        if (args.count("--columns")) {
            if (objective.nets.empty()) throw std::runtime_error("--columns bounds the objective's nets, and no --net names one");
            unsigned long long columns = count_of("--columns", args["--columns"]);
            if (columns < 1 || columns > 100000) throw std::runtime_error("--columns must be from 1 to 100000");
            objective.columns = static_cast<int>(columns);
        }
        if (args.count("--bound")) {
            if (objective.nets.empty()) throw std::runtime_error("--bound bounds the objective's nets, and no --net names one");
            if (!args.count("--sites") && !args.count("--width")) throw std::runtime_error("--bound is committed with its width (--width)");
            unsigned long long bound = count_of("--bound", args["--bound"]);
            if (bound < 1 || bound > 2147483647ULL) throw std::runtime_error("--bound must be from 1 to 2147483647 aF");
            objective.bound = static_cast<long long>(bound);
            objective.proof = args["--proof"];
            if (objective.proof != "unit" && objective.proof != "95" && objective.proof != "none")
                throw std::runtime_error("--proof '" + objective.proof + "' is not unit, 95 or none");
        }
        SolveLimits limits;
        limits.rlimit = count_of("--rlimit", args["--rlimit"]);
        if (args.count("--seeds")) limits.seeds = seeds_of(args["--seeds"]);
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
            Answer a = solve(rules, set, sites, limits, pinned, &model, objective);
            report(set_name, a);
            std::fprintf(stderr, "jv-place: %zu elements, %zu conflicts, %zu variables\n", model.elements, model.conflicts,
                         model.variables);
            if (a.result == "unknown") throw std::runtime_error(unknown_text(set_name, a, limits));
            if (a.result == "unsat") {
                std::cerr << "jv-place: " << set_name << " at " << sites << " sites: unsat, no placement fits\n";
                return 1;
            }
            report_objective(set_name, a);
            if (args.count("--out")) write(args["--out"], set_name, members, schematics, rules, limits, a, {a}, objective);
            return 0;
        }
        if (args.count("--pin")) throw std::runtime_error("--pin pins one width, and needs --sites");

        // COMMITTED WIDTH
        // The width and bound that the search found: unsat one site under the width, sat at it,
        // and the bound's answers; nothing is searched
        auto committed = [&](int width, const Objective& with) {
            std::vector<Answer> answers;
            if (width > 1) {
                Answer under = solve(rules, set, width - 1, limits);
                report(set_name, under);
                if (under.result == "unknown")
                    throw std::runtime_error(unknown_text(set_name, under, limits) + "; the width of " + std::to_string(width) +
                                             " sites is not shown least");
                if (under.result == "sat")
                    throw std::runtime_error(set_name + " at " + std::to_string(width - 1) + " sites: sat, so the committed width of " +
                                             std::to_string(width) + " sites is not least" + kAgain);
                answers.push_back(under);
            }
            Answer a = solve(rules, set, width, limits, {}, nullptr, with);
            report(set_name, a);
            if (a.result == "unknown") throw std::runtime_error(unknown_text(set_name, a, limits));
            if (a.result == "unsat")
                throw std::runtime_error(set_name + " at " + std::to_string(width) + " sites: unsat, so no placement fits the committed width" + kAgain);
            report_objective(set_name, a);
            answers.insert(answers.begin(), a);
            return answers;
        };
        if (args.count("--width")) {
            int width = static_cast<int>(count_of("--width", args["--width"]));
            if (width < 1) throw std::runtime_error("--width must be 1 or more");
            std::vector<Answer> answers = committed(width, objective);
            write(args["--out"], set_name, members, schematics, rules, limits, answers.front(), answers, objective);
            return 0;
        }

        // SEARCH
        // Each row's fingers side by side with a contact between every two need F + 2 sites,
        // so the search starts there and proves the width below the first sat answer unsat;
        // the bound is searched at the least width, and the committed answers are made again
        // as the build makes them
        int fingers[2] = {0, 0};
        for (const auto& d : set.devices) fingers[d.pmos]++;
        const int start = std::max(fingers[0], fingers[1]) + 2, stop = start + 4;
        int found = 0;
        for (int sites = start; sites <= stop && !found; ++sites) {
            Answer a = solve(rules, set, sites, limits);
            report(set_name, a);
            if (a.result == "unknown") throw std::runtime_error(unknown_text(set_name, a, limits));
            if (a.result == "sat") found = sites;
        }
        if (!found)
            throw std::runtime_error(set_name + ": every width from " + std::to_string(start) + " to " + std::to_string(stop) +
                                     " sites is unsat: no placement fits");
        for (int sites = found - 1; sites >= 1 && sites < start; --sites) {
            Answer a = solve(rules, set, sites, limits);
            report(set_name, a);
            if (a.result == "unknown")
                throw std::runtime_error(unknown_text(set_name, a, limits) + "; the width above it is not shown least");
            if (a.result == "unsat") break;
            found = sites;
        }
        Objective searched = objective;
        Answer everywhere;
        if (!objective.nets.empty()) {
            Answer a = solve(rules, set, found, limits, {}, nullptr, objective);
            report(set_name, a);
            if (a.result != "sat") throw std::runtime_error(set_name + " at " + std::to_string(found) + " sites: sat once and " + a.result + " again");
            report_objective(set_name, a);
            searched.columns = a.columns;
            searched.bound = a.estimate;
            searched.proof = a.proof;
            everywhere = a;
        }
        std::vector<Answer> answers = committed(found, searched);
        answers.front().least_columns = everywhere.least_columns;
        answers.front().everywhere_proved = everywhere.everywhere_proved;
        answers.front().everywhere_proof = everywhere.everywhere_proof;
        write(args["--out"], set_name, members, schematics, rules, limits, answers.front(), answers, searched);
        std::printf("WIDTH_%s := %d\n", set_name.c_str(), found);
        if (!objective.nets.empty()) {
            std::printf("COLUMNS_%s := %d\n", set_name.c_str(), searched.columns);
            std::printf("BOUND_%s := %lld\n", set_name.c_str(), searched.bound);
            std::printf("PROOF_%s := %s\n", set_name.c_str(), searched.proof.c_str());
        }
    } catch (const std::exception& e) {
        std::cerr << "jv-place: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
