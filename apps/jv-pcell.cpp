#include "jevra/gds.hpp"
#include "jevra/pcell.hpp"
#include "jevra/rules.hpp"

#include <toml++/toml.hpp>

#include <filesystem>
#include <iomanip>
#include <iostream>
#include <cmath>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using namespace jevra;

namespace {

int usage() {
    std::cerr << "usage: jv-pcell --rules RULES --out DIR --instances FILE [--only NAME]\n"
                 "       jv-pcell --rules RULES --out DIR --name NAME PCELL [KEY=VALUE ...]\n"
                 "PCELL is fet (model w l nf [pitch contacts]), tap (kind w h), guard_ring (kind inner_w inner_h [width])\n"
                 "or via_stack (bottom top columns rows [direction])\n";
    return 2;
}

// PARAMETERS
// Every value arrives as text, from the command line or from a TOML value
class Values {
public:
    Values(std::string where, std::map<std::string, std::string> values)
        : where_(std::move(where)), values_(std::move(values)) {}

    std::string text(const std::string& key, const std::string& fallback = "") {
        used_.insert(key);
        auto it = values_.find(key);
        if (it != values_.end()) return it->second;
        if (fallback.empty()) throw ParameterError(where_ + ": missing '" + key + "'");
        return fallback;
    }

    // Decimal numbers only: stod alone would take hex, inf and leading blanks
    double number(const std::string& key, const std::string& fallback = "") {
        static const std::regex decimal(R"([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)");
        std::string t = text(key, fallback);
        double v = std::regex_match(t, decimal) ? std::stod(t) : NAN;
        if (!std::isfinite(v)) throw ParameterError(where_ + ": " + key + " = '" + t + "' is not a number");
        return v;
    }

    int whole(const std::string& key, const std::string& fallback = "") {
        double v = number(key, fallback);
        if (v != std::floor(v) || std::fabs(v) > 1e6)
            throw ParameterError(where_ + ": " + key + " = '" + text(key, fallback) + "' is not a whole number");
        return static_cast<int>(v);
    }

    void no_others() const {
        for (const auto& [key, value] : values_)
            if (!used_.count(key)) throw ParameterError(where_ + ": unknown parameter '" + key + "'");
    }

private:
    std::string where_;
    std::map<std::string, std::string> values_;
    std::set<std::string> used_;
};

bool n_tap_of(Values& v) {
    std::string kind = v.text("kind");
    if (kind == "ntap") return true;
    if (kind == "ptap") return false;
    throw ParameterError("kind = '" + kind + "' is not ntap or ptap");
}

char direction_of(Values& v) {
    std::string d = v.text("direction", "v");
    if (d.size() != 1) throw ParameterError("via_stack: direction = '" + d + "' is not h or v");
    return d[0];
}

Layout build(const std::string& name, const std::string& pcell, Values& v, const Rules& rules) {
    if (pcell == "fet") {
        FetParams p;
        p.type = fet_type(v.text("model"));
        p.w = v.number("w");
        p.l = v.number("l");
        p.nf = v.whole("nf");
        p.pitch = v.number("pitch", "0");
        p.contacts = v.whole("contacts", "1");
        v.no_others();
        return lone_fet(p, rules, name);
    }
    if (pcell == "tap") {
        TapParams p;
        p.n_tap = n_tap_of(v);
        p.w = v.number("w");
        p.h = v.number("h");
        v.no_others();
        Layout cell = tap(p, rules, name);
        Rect li;
        cell.shapes("li1").extents(li);
        cell.label("li1.label", "B", (gtl::xl(li) + gtl::xh(li)) / 2 / kGrid * kGrid,
                   (gtl::yl(li) + gtl::yh(li)) / 2 / kGrid * kGrid);
        cell.add("li1.pin", li);
        return cell;
    }
    if (pcell == "guard_ring") {
        GuardRingParams p;
        p.n_tap = n_tap_of(v);
        p.inner_w = v.number("inner_w");
        p.inner_h = v.number("inner_h");
        p.width = v.number("width", "0.29");
        v.no_others();
        return guard_ring(p, rules, name);
    }
    if (pcell == "via_stack") {
        ViaStackParams p;
        p.bottom = v.text("bottom");
        p.top = v.text("top");
        p.columns = v.whole("columns");
        p.rows = v.whole("rows");
        p.direction = direction_of(v);
        v.no_others();
        return via_stack(p, rules, name);
    }
    throw ParameterError("pcell = '" + pcell + "' is not fet, tap, guard_ring or via_stack");
}

void check_name(const std::string& name, const std::string& where) {
    if (name.empty() || name.find_first_not_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_") !=
                            std::string::npos)
        throw ParameterError(where + ": name = '" + name + "' is not a cell name (letters, digits and _)");
}

void write(const Layout& cell, const fs::path& dir) {
    fs::create_directories(dir);
    write_gds((dir / (cell.name() + ".gds")).string(), cell);
}

// INSTANCES FILE
const std::set<std::string> kTextKeys = {"name", "pcell", "model", "kind", "bottom", "top", "direction"};

std::string text_of(const std::string& key, const toml::node& node, const std::string& where) {
    if (kTextKeys.count(key)) {
        if (auto s = node.value<std::string>()) return *s;
        throw ParameterError(where + " is not text");
    }
    if (node.is_integer()) return std::to_string(*node.value<int64_t>());
    if (node.is_floating_point()) {
        std::ostringstream out;
        out << std::setprecision(17) << *node.value<double>();
        return out.str();
    }
    throw ParameterError(where + " is not a number");
}

int run_instances(const std::string& path, const std::string& only, const fs::path& dir, const Rules& rules) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        std::ostringstream msg;
        msg << path << ": cannot parse: " << e.description() << " (line " << e.source().begin.line << ")";
        throw ParameterError(msg.str());
    }
    for (const auto& [key, node] : root)
        if (key.str() != "instance") throw ParameterError(path + ": unknown key '" + std::string(key.str()) + "'");
    auto* list = root["instance"].as_array();
    if (!list || list->empty()) throw ParameterError(path + ": no [[instance]]");
    // Every instance is drawn before any is written, so a bad one leaves no partial sweep
    std::set<std::string> names;
    std::vector<Layout> cells;
    for (size_t k = 0; k < list->size(); ++k) {
        std::string where = path + ": [[instance]] " + std::to_string(k + 1);
        auto* t = list->get(k)->as_table();
        if (!t) throw ParameterError(where + " is not a table");
        std::map<std::string, std::string> values;
        for (const auto& [key, node] : *t) {
            std::string name(key.str());
            values[name] = text_of(name, node, where + " " + name);
        }
        if (!values.count("name")) throw ParameterError(where + ": missing 'name'");
        if (!values.count("pcell")) throw ParameterError(where + ": missing 'pcell'");
        std::string name = values["name"], pcell = values["pcell"];
        check_name(name, where);
        if (!names.insert(name).second) throw ParameterError(where + ": name '" + name + "' is given twice");
        values.erase("name");
        values.erase("pcell");
        if (!only.empty() && name != only) continue;
        Values v(where + " (" + name + ")", values);
        try {
            cells.push_back(build(name, pcell, v, rules));
        } catch (const ParameterError& e) {
            throw ParameterError(where + " (" + name + "): " + e.what());
        }
    }
    if (!only.empty() && cells.empty()) throw ParameterError(path + ": no instance named '" + only + "'");
    for (const auto& cell : cells) write(cell, dir);
    return static_cast<int>(cells.size());
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    std::string pcell;
    std::map<std::string, std::string> values;
    for (int k = 1; k < argc; ++k) {
        std::string a = argv[k];
        if (a.rfind("--", 0) == 0) {
            if (k + 1 >= argc) return usage();
            if (!args.emplace(a, argv[++k]).second) {
                std::cerr << "jv-pcell: option " << a << " is given twice\n";
                return 2;
            }
        } else if (pcell.empty()) {
            pcell = a;
        } else {
            auto eq = a.find('=');
            if (eq == std::string::npos || eq == 0) {
                std::cerr << "jv-pcell: '" << a << "' is not KEY=VALUE\n";
                return 1;
            }
            if (!values.emplace(a.substr(0, eq), a.substr(eq + 1)).second) {
                std::cerr << "jv-pcell: parameter '" << a.substr(0, eq) << "' is given twice\n";
                return 1;
            }
        }
    }
    for (const auto& [key, value] : args)
        if (key != "--rules" && key != "--out" && key != "--instances" && key != "--only" && key != "--name") {
            std::cerr << "jv-pcell: unknown option " << key << "\n";
            return usage();
        }
    if (!args.count("--rules") || !args.count("--out")) return usage();
    const bool from_file = args.count("--instances");
    if (from_file == (args.count("--name") > 0) || (from_file && !pcell.empty()) || (!from_file && pcell.empty()))
        return usage();
    try {
        Rules rules = Rules::load(args["--rules"]);
        if (from_file) {
            run_instances(args["--instances"], args.count("--only") ? args["--only"] : "", args["--out"], rules);
        } else {
            const std::string name = args["--name"];
            check_name(name, "--name");
            Values v(name, values);
            write(build(name, pcell, v, rules), args["--out"]);
        }
    } catch (const std::exception& e) {
        std::cerr << "jv-pcell: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
