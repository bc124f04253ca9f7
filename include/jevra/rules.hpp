#pragma once

#include "jevra/geometry.hpp"

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace jevra {

class RuleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// What a cell may draw at its edges, one layer's [template.side.<layer>]
struct SideRule {
    Coord inset = 0;         // from the left and right sides, for shapes outside the bands
    Coord bottom_inset = 0;  // from the bottom edge, for shapes that do not cross it
    Coord top_inset = 0;
    std::vector<std::pair<Coord, Coord>> bands;  // y ranges that may reach a side
};

// Wiring capacitance of one layer, [capacitance.<layer>]: to the substrate by area (aF/um2)
// and perimeter (aF/um), and to a parallel edge at a distance d, sidewall / (d + offset) aF/um
struct Capacitance {
    double area = 0, perimeter = 0, sidewall = 0, offset = 0;
    std::string spacing;  // the [rules] name of the layer's least spacing
    // aF a um of edge, half beside another net at `spacing_um` and half free
    double edge(double spacing_um) const;
};

// The rule table: [template], [rules] and [capacitance] of rules/<platform>.toml
class Rules {
public:
    static Rules load(const std::string& path);

    const std::string& path() const { return path_; }
    double value(const std::string& name) const;     // [rules], in um (or um2)
    Coord length(const std::string& name) const;     // [rules], in nm
    double number(const std::string& key) const;     // [template]
    Coord tmpl(const std::string& key) const;        // [template], in nm
    std::string text(const std::string& key) const;  // [template]
    const std::map<std::string, SideRule>& sides() const { return sides_; }
    const std::map<std::string, Coord>& levels() const { return levels_; }  // [template.levels], nm
    const std::vector<std::string>& level_use(const std::string& kind) const;
    const Capacitance& capacitance(const std::string& layer) const;

private:
    std::string path_;
    std::map<std::string, double> rules_;
    std::map<std::string, double> template_numbers_;
    std::map<std::string, std::string> template_texts_;
    std::map<std::string, SideRule> sides_;
    std::map<std::string, Coord> levels_;
    std::map<std::string, std::vector<std::string>> level_use_;
    std::map<std::string, Capacitance> capacitance_;
};

}  // namespace jevra
