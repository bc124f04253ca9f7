#pragma once

#include "jevra/geometry.hpp"

#include <map>
#include <stdexcept>
#include <string>

namespace jevra {

class RuleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The rule table: [template] and [rules] of rules/<platform>.toml
class Rules {
public:
    static Rules load(const std::string& path);

    const std::string& path() const { return path_; }
    double value(const std::string& name) const;     // [rules], in um (or um2)
    Coord length(const std::string& name) const;     // [rules], in nm
    double number(const std::string& key) const;     // [template]
    Coord tmpl(const std::string& key) const;        // [template], in nm
    std::string text(const std::string& key) const;  // [template]

private:
    std::string path_;
    std::map<std::string, double> rules_;
    std::map<std::string, double> template_numbers_;
    std::map<std::string, std::string> template_texts_;
};

}  // namespace jevra
