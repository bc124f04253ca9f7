#include "jevra/rules.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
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

// A length past this would overflow the nm grid
constexpr double kSideLimit = 1000.0;

SideRule side_rule(const toml::node& node, const std::string& where) {
    auto* table = node.as_table();
    if (!table) throw RuleError(where + " is not a table");
    for (const auto& [key, value] : *table) {
        std::string name(key.str());
        if (name != "inset" && name != "bottom_inset" && name != "top_inset" && name != "bands")
            throw RuleError(where + ": unknown key '" + name + "'");
    }
    SideRule rule;
    for (auto [key, target] : {std::pair{"inset", &rule.inset}, std::pair{"bottom_inset", &rule.bottom_inset},
                               std::pair{"top_inset", &rule.top_inset}}) {
        auto* value = table->get(key);
        if (!value) throw RuleError(where + ": missing '" + key + "'");
        double v = numeric(*value, where + " " + key);
        if (v < 0) throw RuleError(where + " " + key + " is negative");
        if (v > kSideLimit) throw RuleError(where + " " + key + " is over " + std::to_string(int(kSideLimit)) + " um");
        *target = nm(v);
    }
    auto* bands = table->get_as<toml::array>("bands");
    if (!bands) throw RuleError(where + ": 'bands' must be a list of [y0, y1]");
    for (const auto& band : *bands) {
        auto* pair = band.as_array();
        if (!pair || pair->size() != 2) throw RuleError(where + ": a band is [y0, y1]");
        double v0 = numeric(*pair->get(0), where + " band"), v1 = numeric(*pair->get(1), where + " band");
        if (std::abs(v0) > kSideLimit || std::abs(v1) > kSideLimit)
            throw RuleError(where + ": a band lies past " + std::to_string(int(kSideLimit)) + " um");
        Coord y0 = nm(v0);
        Coord y1 = nm(v1);
        if (y0 >= y1) throw RuleError(where + ": a band [y0, y1] needs y0 < y1");
        rule.bands.emplace_back(y0, y1);
    }
    return rule;
}

Capacitance capacitance_of(const toml::node& node, const std::string& where) {
    auto* table = node.as_table();
    if (!table) throw RuleError(where + " is not a table");
    for (const auto& [key, value] : *table) {
        std::string name(key.str());
        if (name != "area" && name != "perimeter" && name != "sidewall" && name != "offset" && name != "spacing")
            throw RuleError(where + ": unknown key '" + name + "'");
    }
    Capacitance c;
    for (auto [key, target] : {std::pair{"area", &c.area}, std::pair{"perimeter", &c.perimeter},
                               std::pair{"sidewall", &c.sidewall}, std::pair{"offset", &c.offset}}) {
        auto* value = table->get(key);
        if (!value) throw RuleError(where + ": missing '" + key + "'");
        double v = numeric(*value, where + " " + key);
        // a layer's offset may be nothing, as poly's is in the kit's style
        bool positive = std::string(key) != "offset";
        if (positive ? !(v > 0) : v < 0)
            throw RuleError(where + " " + key + " is " + (positive ? "not a positive number" : "negative"));
        *target = v;
    }
    auto spacing = table->get("spacing");
    if (!spacing) throw RuleError(where + ": missing 'spacing'");
    auto text = spacing->value<std::string>();
    if (!text) throw RuleError(where + " spacing is not a rule name");
    c.spacing = *text;
    return c;
}

}  // namespace

// Half of each edge beside another net at the spacing rule and half with its fringe free:
// Magic's extraction of jv_xor2_1 lay between the two, 0.62 to 0.88 times an estimate of
// free edges and 1.13 to 1.62 times one of edges beside other nets (the placer's note)
double Capacitance::edge(double spacing_um) const {
    return (perimeter + std::max(perimeter, sidewall / (spacing_um + offset))) / 2;
}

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
        if (name == "side") {
            auto* sides = node.as_table();
            if (!sides) throw RuleError(path + ": [template] side is not a table of layers");
            for (const auto& [layer, rule] : *sides) {
                std::string layer_name(layer.str());
                std::string where = path + ": [template.side." + layer_name + "]";
                try {
                    layer_info(layer_name);
                } catch (const std::invalid_argument&) {
                    throw RuleError(where + ": no layer '" + layer_name + "' in the layer table");
                }
                if (layer_name.find('.') != std::string::npos)
                    throw RuleError(where + ": a label or pin layer has no side rule");
                rules.sides_[layer_name] = side_rule(rule, where);
            }
            continue;
        }
        if (name == "levels") {
            auto* table = node.as_table();
            if (!table) throw RuleError(path + ": [template.levels] is not a table of levels");
            for (const auto& [level, value] : *table) {
                std::string where = path + ": [template.levels] " + std::string(level.str());
                double v = numeric(value, where);
                if (v < 0 || v > kSideLimit) throw RuleError(where + " lies outside 0 to " + std::to_string(int(kSideLimit)) + " um");
                rules.levels_[std::string(level.str())] = nm(v);
            }
            continue;
        }
        if (name == "level_use") {
            auto* table = node.as_table();
            if (!table) throw RuleError(path + ": [template.level_use] is not a table of lists");
            for (const auto& [kind, value] : *table) {
                std::string where = path + ": [template.level_use] " + std::string(kind.str());
                auto* list = value.as_array();
                if (!list) throw RuleError(where + " is not a list of level names");
                auto& names = rules.level_use_[std::string(kind.str())];
                for (const auto& item : *list) {
                    auto text = item.value<std::string>();
                    if (!text) throw RuleError(where + " holds an entry that is not a level name");
                    names.push_back(*text);
                }
            }
            continue;
        }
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
    if (auto* node = root.get("capacitance")) {
        auto* layers = node->as_table();
        if (!layers) throw RuleError(path + ": [capacitance] is not a table of layers");
        for (const auto& [layer, value] : *layers) {
            std::string name(layer.str());
            std::string where = path + ": [capacitance." + name + "]";
            Capacitance c = capacitance_of(value, where);
            if (!rules.rules_.count(c.spacing))
                throw RuleError(where + " spacing names '" + c.spacing + "', which [rules] does not give");
            rules.capacitance_[name] = c;
        }
    }
    for (const auto& [kind, names] : rules.level_use_)
        for (const auto& level : names)
            if (!rules.levels_.count(level))
                throw RuleError(path + ": [template.level_use] " + kind + " names '" + level +
                                "', which [template.levels] does not give");
    return rules;
}

const std::vector<std::string>& Rules::level_use(const std::string& kind) const {
    auto it = level_use_.find(kind);
    if (it == level_use_.end()) throw RuleError(path_ + ": [template.level_use] has no '" + kind + "'");
    return it->second;
}

const Capacitance& Rules::capacitance(const std::string& layer) const {
    auto it = capacitance_.find(layer);
    if (it == capacitance_.end()) throw RuleError(path_ + ": [capacitance] has no '" + layer + "'");
    return it->second;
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
