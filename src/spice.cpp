#include "jevra/spice.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jevra {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

double number(const std::string& text, const std::string& where) {
    size_t used = 0;
    double v = 0;
    try {
        v = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    }
    std::string suffix = lower(text.substr(used));
    if (suffix.empty()) return v;
    if (suffix == "u") return v;  // already um
    throw std::runtime_error(where + ": unit '" + suffix + "' in '" + text +
                             "' (write sizes in um, without a unit)");
}

}  // namespace

const Device& Subcircuit::device(const std::string& wanted) const {
    for (const auto& d : devices)
        if (d.name == wanted) return d;
    throw std::runtime_error("subcircuit " + name + " has no device " + wanted);
}

Subcircuit read_subcircuit(const std::string& path, const std::string& name) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Subcircuit sub;
    bool inside = false, found = false;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        auto hash = line.find_first_of("*;$");
        if (hash == 0) continue;
        std::istringstream words(line);
        std::vector<std::string> w;
        for (std::string t; words >> t;) w.push_back(t);
        if (w.empty()) continue;
        if (w[0][0] == '+') throw std::runtime_error(where + ": continuation lines are not read");
        std::string key = lower(w[0]);
        if (key == ".subckt") {
            if (w.size() < 2) throw std::runtime_error(where + ": .subckt without a name");
            inside = (w[1] == name);
            if (inside) {
                found = true;
                sub.name = name;
                sub.ports.assign(w.begin() + 2, w.end());
            }
            continue;
        }
        if (key == ".ends") {
            if (inside) break;
            continue;
        }
        if (!inside) continue;
        if (key[0] != 'x' && key[0] != 'm')
            throw std::runtime_error(where + ": only transistors are read, not '" + w[0] + "'");
        if (w.size() < 6) throw std::runtime_error(where + ": a transistor needs d g s b model");
        Device d;
        d.name = w[0];
        d.drain = w[1];
        d.gate = w[2];
        d.source = w[3];
        d.bulk = w[4];
        d.model = w[5];
        for (size_t k = 6; k < w.size(); ++k) {
            auto eq = w[k].find('=');
            if (eq == std::string::npos) throw std::runtime_error(where + ": '" + w[k] + "' is not key=value");
            std::string key2 = lower(w[k].substr(0, eq));
            std::string value = w[k].substr(eq + 1);
            if (key2 == "w")
                d.w = number(value, where);
            else if (key2 == "l")
                d.l = number(value, where);
            else if (key2 == "nf") {
                double nf = number(value, where);
                if (nf < 1 || nf != static_cast<double>(static_cast<int>(nf)))
                    throw std::runtime_error(where + ": " + d.name + ": nf = " + value + " is not a whole number of fingers");
                d.nf = static_cast<int>(nf);
            }
            else if (key2 == "m" || key2 == "mult")
                throw std::runtime_error(where + ": multipliers are not drawn; write fingers with nf");
        }
        if (d.w <= 0 || d.l <= 0) throw std::runtime_error(where + ": " + d.name + " needs w and l");
        for (const auto& other : sub.devices)
            if (lower(other.name) == lower(d.name))
                throw std::runtime_error(where + ": device " + d.name + " is written twice");
        sub.devices.push_back(d);
    }
    if (!found) throw std::runtime_error(path + ": no subcircuit " + name);
    return sub;
}

}  // namespace jevra
