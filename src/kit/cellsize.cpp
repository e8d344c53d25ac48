// Cell LEF size
#include "kit/cellsize.hpp"

#include <regex>
#include <sstream>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::kit {

CellSize readCellSize(const std::string& path, const std::string& cellName) {
    std::string text = readFile(path);
    std::istringstream lines(text);
    std::string line;
    static const std::regex macroPattern(R"(^\s*MACRO\s+(\S+)\s*$)");
    static const std::regex endPattern(R"(^\s*END\s+(\S+)\s*$)");
    static const std::regex sizePattern(R"(^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$)");
    bool inside = false;
    bool found = false;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (!inside) {
            if (std::regex_match(line, match, macroPattern) && match[1] == cellName) {
                inside = true;
                found = true;
            }
            continue;
        }
        if (std::regex_match(line, match, endPattern) && match[1] == cellName) break;
        if (line.find("SIZE") == std::string::npos) continue;
        if (!std::regex_match(line, match, sizePattern))
            throw Error(path + ": " + cellName + ": cannot read '" + line + "'");
        CellSize size;
        auto parse = [&](const std::string& text) {
            try {
                size_t used = 0;
                double value = std::stod(text, &used);
                if (used == text.size()) return value;
            } catch (const std::exception&) {
            }
            throw Error(path + ": " + cellName + ": cannot read '" + line + "'");
        };
        size.width = parse(match[1]);
        size.height = parse(match[2]);
        if (size.width <= 0.0 || size.height <= 0.0) throw Error(path + ": " + cellName + ": SIZE must be positive");
        return size;
    }
    if (!found) throw Error(path + ": no MACRO " + cellName);
    throw Error(path + ": MACRO " + cellName + " has no SIZE");
}

bool hasMacro(const std::string& path, const std::string& cellName) {
    std::string text = readFile(path);
    auto space = [](char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; };

    // Look at each MACRO keyword that starts a line, and at the word after it
    for (size_t at = text.find("MACRO"); at != std::string::npos; at = text.find("MACRO", at + 5)) {
        size_t start = at;
        while (start > 0 && (text[start - 1] == ' ' || text[start - 1] == '\t')) --start;
        if (start > 0 && text[start - 1] != '\n') continue;
        size_t name = at + 5;
        if (name >= text.size() || !space(text[name]) || text[name] == '\n') continue;
        while (name < text.size() && (text[name] == ' ' || text[name] == '\t')) ++name;
        size_t end = name;
        while (end < text.size() && !space(text[end])) ++end;
        if (text.compare(name, end - name, cellName) == 0 && end - name == cellName.size()) return true;
    }
    return false;
}

}  // namespace dewl::kit
