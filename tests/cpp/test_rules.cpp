#include "check.hpp"

#include "jevra/pcell.hpp"
#include "jevra/rules.hpp"

#include <filesystem>

using namespace jevra;
using testing::same;
using testing::expect;

namespace fs = std::filesystem;

namespace {

void real_table(const std::string& path) {
    Rules rules = Rules::load(path);
    same(rules.path(), path, "path");
    same(rules.value("poly.1a"), 0.15, "poly.1a");
    same(rules.length("licon.1"), 170, "licon.1 in nm");
    same(rules.length("li.5"), 80, "li.5 in nm");
    same(rules.tmpl("height"), 3330, "height in nm");
    same(rules.tmpl("site_width"), 480, "site_width in nm");
    same(rules.number("fet_nf_max"), 64.0, "an integer of [template] reads as a number");
    same(rules.text("site"), std::string("unit"), "site");

    // wrong section or kind
    testing::throws_naming<RuleError>([&] { rules.value("poly.99"); }, {"'poly.99'", path}, "unknown rule");
    testing::throws_naming<RuleError>([&] { rules.value("height"); }, {"'height'", "[rules]", path},
                                    "template key asked of [rules]");
    testing::throws_naming<RuleError>([&] { rules.number("no_such_key"); }, {"'no_such_key'", path},
                                    "unknown template key");
    testing::throws_naming<RuleError>([&] { rules.number("site"); }, {"site", "not a number", path},
                                    "text asked as a number");
    testing::throws_naming<RuleError>([&] { rules.text("height"); }, {"height", "not text", path},
                                    "number asked as text");
}

void missing_key(const std::string& path) {
    Rules rules;
    testing::no_throw([&] { rules = Rules::load(path); }, "load " + path);
    testing::throws_naming<RuleError>([&] { rules.value("licon.1"); }, {"'licon.1'", path}, "missing licon.1");
    testing::throws_naming<RuleError>([&] { rules.length("licon.1"); }, {"'licon.1'", path}, "missing licon.1 as a length");
    // the PCell reaches licon.1 through the least gate pitch
    FetParams p;
    testing::throws_naming<RuleError>([&] { fet(p, rules, "fet"); }, {"'licon.1'", path}, "fet() without licon.1");
    testing::throws_naming<RuleError>([&] { rules.tmpl("met1_pitch"); }, {"'met1_pitch'", path},
                                    "missing met1_pitch");
}

void bad_tables(const fs::path& cases) {
    auto file = [&](const char* name) { return (cases / name).string(); };
    std::string path = file("rules_garbled.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {"'poly.1a'", "not a number", path}, "string rule");
    path = file("rules_negative.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {"'li.1'", "negative", path}, "negative rule");

    path = file("rules_template_garbled.toml");
    Rules rules;
    testing::no_throw([&] { rules = Rules::load(path); }, "load " + path);
    testing::throws_naming<RuleError>([&] { rules.tmpl("height"); }, {"height", "not a number", path},
                                    "string height");

    path = file("rules_unparseable.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path, "parse"}, "unparseable table");
    path = file("rules_no_template.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path, "[template]"}, "no [template]");
    path = file("rules_no_rules.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path, "[rules]"}, "no [rules]");
    path = file("rules_not_there.toml");
    testing::throws_naming<RuleError>([&] { Rules::load(path); }, {path}, "missing table file");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_rules RULES CASES_DIR\n";
        return 2;
    }
    const std::string path = argv[1];
    const fs::path cases = argv[2];
    real_table(path);
    missing_key((cases / "rules_missing_key.toml").string());
    bad_tables(cases);
    return testing::result("rules");
}
