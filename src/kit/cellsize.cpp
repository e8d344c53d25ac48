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
    std::istringstream lines(readFile(path));
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        if (words >> keyword >> name && keyword == "MACRO" && name == cellName) return true;
    }
    return false;
}

}  // namespace dewl::kit
