#include "jevra/rules.hpp"

#include <toml++/toml.hpp>

#include <cmath>
#include <sstream>

namespace jevra {

namespace {

double numeric(const toml::node& node, const std::string& where) {
    if (auto v = node.value<double>()) {
        if (!std::isfinite(*v)) throw RuleError(where + " is not a finite number");
        return *v;
    }
    throw RuleError(where + " is not a number");
}

}  // namespace

Rules Rules::load(const std::string& path) {
    Rules rules;
    rules.path_ = path;
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        std::ostringstream msg;
        msg << path << ": cannot parse: " << e.description() << " (line "
            << e.source().begin.line << ")";
        throw RuleError(msg.str());
    }
    auto* tmpl = root["template"].as_table();
    if (!tmpl) throw RuleError(path + ": no [template] table");
    auto* kit = root["rules"].as_table();
    if (!kit) throw RuleError(path + ": no [rules] table");

    for (const auto& [key, node] : *tmpl) {
        std::string name(key.str());
        if (auto s = node.value<std::string>())
            rules.template_texts_[name] = *s;
        else
            rules.template_numbers_[name] = numeric(node, path + ": [template] " + name);
    }
    for (const auto& [key, node] : *kit) {
        std::string name(key.str());
        double v = numeric(node, path + ": [rules] '" + name + "'");
        if (v < 0) throw RuleError(path + ": [rules] '" + name + "' is negative");
        rules.rules_[name] = v;
    }
    return rules;
}

double Rules::value(const std::string& name) const {
    auto it = rules_.find(name);
    if (it == rules_.end()) throw RuleError(path_ + ": [rules] has no '" + name + "'");
    return it->second;
}

Coord Rules::length(const std::string& name) const { return nm(value(name)); }

double Rules::number(const std::string& key) const {
    auto it = template_numbers_.find(key);
    if (it == template_numbers_.end()) {
        if (template_texts_.count(key))
            throw RuleError(path_ + ": [template] " + key + " is not a number");
        throw RuleError(path_ + ": [template] has no '" + key + "'");
    }
    return it->second;
}

Coord Rules::tmpl(const std::string& key) const { return nm(number(key)); }

std::string Rules::text(const std::string& key) const {
    auto it = template_texts_.find(key);
    if (it == template_texts_.end()) {
        if (template_numbers_.count(key))
            throw RuleError(path_ + ": [template] " + key + " is not text");
        throw RuleError(path_ + ": [template] has no '" + key + "'");
    }
    return it->second;
}

}  // namespace jevra
