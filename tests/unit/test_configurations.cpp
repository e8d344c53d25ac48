// Spec rows of the two sign-off configurations
#include <algorithm>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "shared.hpp"
#include "util/error.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

std::string trimmed(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// The [[spec]] tables of a configuration by name, each as its key lines in order, comments and blank lines dropped.
// A missing file, a table without a name or a name given twice is an error naming the file.
std::map<std::string, std::string> specRows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw dewl::Error(path + ": cannot be read");
    std::map<std::string, std::string> rows;
    std::string line;
    std::string name;
    std::string body;
    bool inSpec = false;
    auto close = [&]() {
        if (!inSpec) return;
        if (name.empty()) throw dewl::Error(path + ": a [[spec]] table has no name");
        if (!rows.emplace(name, body).second) throw dewl::Error(path + ": spec row " + name + " is given twice");
        name.clear();
        body.clear();
    };
    while (std::getline(file, line)) {
        std::string text = trimmed(line);
        if (text.empty() || text[0] == '#') continue;
        if (text[0] == '[') {
            close();
            inSpec = text == "[[spec]]";
            continue;
        }
        if (!inSpec) continue;
        body += text + "\n";
        if (text.rfind("name", 0) == 0 && text.find('=') != std::string::npos) {
            std::string value = trimmed(text.substr(text.find('=') + 1));
            if (value.size() < 2 || value.front() != '"' || value.back() != '"')
                throw dewl::Error(path + ": a spec row's name is not a string");
            name = value.substr(1, value.size() - 2);
        }
    }
    close();
    return rows;
}

// Rows that differ between two configurations, or stand in one alone
std::string differences(const std::map<std::string, std::string>& first, const std::map<std::string, std::string>& second) {
    std::ostringstream text;
    for (const auto& [name, body] : first) {
        auto other = second.find(name);
        if (other == second.end()) text << name << " stands in the first alone\n";
        else if (other->second != body) text << name << " differs\n";
    }
    for (const auto& [name, body] : second)
        if (!first.count(name)) text << name << " stands in the second alone\n";
    return text.str();
}

}  // namespace

TEST_CASE("the CI sample and the library hold the same unlocked spec rows", "[configuration]") {
    std::string root = DEWL_SOURCE_DIR;
    std::cout << "configurations: spec rows of signoff/dewl.toml against signoff/dewl-library.toml\n";
    auto sample = specRows(root + "/signoff/dewl.toml");
    auto library = specRows(root + "/signoff/dewl-library.toml");
    std::string apart = differences(sample, library);
    INFO(apart);
    CHECK(apart.empty());
    CHECK_FALSE(sample.empty());
}

TEST_CASE("a row that differs, stands alone or is garbled is found", "[configuration]") {
    std::cout << "configurations: rows that differ in one value, stand alone, or cannot be read\n";
    std::string row = "[[spec]]\nname = \"ring_stage_delay_error\"\nfigure = \"ring.stage_delay_error_ratio\"\nmax = 1.0\n";
    std::string first = dewl::test::scratch("configurations", "first.toml", "# sample\n" + row + "\n[[bench]]\nname = \"x\"\n");
    std::string same = dewl::test::scratch("configurations", "same.toml", row);
    std::string eased = dewl::test::scratch("configurations", "eased.toml",
                                            "[[spec]]\nname = \"ring_stage_delay_error\"\n"
                                            "figure = \"ring.stage_delay_error_ratio\"\nmax = 1.5\n");
    std::string more = dewl::test::scratch("configurations", "more.toml",
                                           row + "[[spec]]\nname = \"extra\"\nfigure = \"a.b\"\nmax = 2\n");
    CHECK(differences(specRows(first), specRows(same)).empty());
    CHECK_THAT(differences(specRows(first), specRows(eased)), ContainsSubstring("ring_stage_delay_error differs"));
    CHECK_THAT(differences(specRows(eased), specRows(first)), ContainsSubstring("ring_stage_delay_error differs"));
    CHECK_THAT(differences(specRows(first), specRows(more)), ContainsSubstring("extra stands in the second alone"));
    CHECK_THAT(differences(specRows(more), specRows(first)), ContainsSubstring("extra stands in the first alone"));

    std::string nameless = dewl::test::scratch("configurations", "nameless.toml", "[[spec]]\nfigure = \"a.b\"\n");
    std::string twice = dewl::test::scratch("configurations", "twice.toml", row + row);
    CHECK_THROWS_WITH(specRows(nameless), ContainsSubstring("has no name"));
    CHECK_THROWS_WITH(specRows(twice), ContainsSubstring("given twice"));
    CHECK_THROWS_WITH(specRows(first + ".absent"), ContainsSubstring("cannot be read"));
}
