// Kit Liberty header
#include "kit/libheader.hpp"

#include <cctype>
#include <regex>
#include <sstream>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::kit {

namespace {

std::string unquote(std::string text) {
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back()))) text.pop_back();
    size_t start = 0;
    while (start < text.size() && std::isspace(static_cast<unsigned char>(text[start]))) ++start;
    text = text.substr(start);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') text = text.substr(1, text.size() - 2);
    return text;
}

double toNumber(const std::string& text, const std::string& path, const std::string& key) {
    std::string value = unquote(text);
    try {
        size_t used = 0;
        double number = std::stod(value, &used);
        if (used != value.size()) throw std::invalid_argument(value);
        return number;
    } catch (const std::exception&) {
        throw Error(path + ": " + key + ": '" + value + "' is not a number");
    }
}

}  // namespace

double unitScale(const std::string& unit, const std::string& what) {
    static const std::regex pattern(R"(^\s*([0-9.]+)\s*([a-zA-Z]+)\s*$)");
    std::smatch match;
    if (!std::regex_match(unit, match, pattern)) throw Error(what + ": cannot read unit '" + unit + "'");
    double count = std::stod(match[1]);
    std::string name = match[2];
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    static const std::map<std::string, double> scales = {
        {"s", 1.0},    {"ms", 1e-3},   {"us", 1e-6},   {"ns", 1e-9},    {"ps", 1e-12},  {"v", 1.0},
        {"mv", 1e-3},  {"a", 1.0},     {"ma", 1e-3},   {"ua", 1e-6},    {"na", 1e-9},   {"w", 1.0},
        {"mw", 1e-3},  {"uw", 1e-6},   {"nw", 1e-9},   {"pw", 1e-12},   {"ohm", 1.0},   {"kohm", 1e3},
        {"mohm", 1e6}, {"pf", 1e-12},  {"ff", 1e-15},  {"nf", 1e-9}};
    auto found = scales.find(name);
    if (found == scales.end()) throw Error(what + ": unknown unit '" + unit + "'");
    return count * found->second;
}

LibertyHeader readLibertyHeader(const std::string& path) {
    std::string text = readFile(path);

    // Stop before the first cell group: a line whose first word is cell, followed by an opening parenthesis
    for (size_t at = text.find("cell"); at != std::string::npos; at = text.find("cell", at + 4)) {
        size_t start = at;
        while (start > 0 && std::isspace(static_cast<unsigned char>(text[start - 1])) && text[start - 1] != '\n')
            --start;
        if (start == 0 || text[start - 1] != '\n') continue;
        size_t after = at + 4;
        while (after < text.size() && std::isspace(static_cast<unsigned char>(text[after]))) ++after;
        if (after < text.size() && text[after] == '(') {
            text.resize(start - 1);
            break;
        }
    }

    // Collect simple and complex attributes
    std::map<std::string, std::string> simple;
    LibertyHeader header;
    std::istringstream lines(text);
    std::string line;
    static const std::regex simplePattern(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.*?)\s*;\s*$)");
    static const std::regex complexPattern(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*;?\s*\{?\s*$)");
    int depth = 0;
    bool sawLibrary = false;
    std::string group;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_match(line, match, simplePattern)) {
            if (depth == 1) simple[match[1]] = unquote(match[2]);
            else if (depth == 2 && group == "operating_conditions" && match[1] == "voltage") simple["oc_voltage"] = unquote(match[2]);
        } else if (std::regex_match(line, match, complexPattern)) {
            std::string name = match[1];
            std::string arguments = match[2];
            if (name == "library") {
                header.libraryName = unquote(arguments);
                sawLibrary = true;
            } else if (depth == 1 && name == "capacitive_load_unit") {
                size_t comma = arguments.find(',');
                if (comma == std::string::npos) throw Error(path + ": capacitive_load_unit: '" + arguments + "'");
                header.capacitiveLoadScale = toNumber(arguments.substr(0, comma), path, name);
                header.capacitiveLoadUnit = unquote(arguments.substr(comma + 1));
            } else if (depth == 1 && name == "voltage_map") {
                size_t comma = arguments.find(',');
                if (comma == std::string::npos) throw Error(path + ": voltage_map: '" + arguments + "'");
                header.voltageMap[unquote(arguments.substr(0, comma))] = toNumber(arguments.substr(comma + 1), path, name);
            } else if (depth == 1 && name == "operating_conditions") {
                header.operatingConditions = unquote(arguments);
            }
            if (line.find('{') != std::string::npos) group = name;
        }
        for (char c : line) {
            if (c == '{') ++depth;
            if (c == '}') --depth;
        }
        if (depth < 0) throw Error(path + ": unbalanced braces in the library header");
    }
    if (!sawLibrary) throw Error(path + ": no library group");

    // Require every attribute dewl writes
    auto need = [&](const std::string& key) -> std::string {
        auto found = simple.find(key);
        if (found == simple.end()) throw Error(path + ": header has no " + key);
        return found->second;
    };
    header.timeUnit = need("time_unit");
    header.voltageUnit = need("voltage_unit");
    header.currentUnit = need("current_unit");
    header.leakagePowerUnit = need("leakage_power_unit");
    header.pullingResistanceUnit = need("pulling_resistance_unit");
    for (const auto& unit : {header.timeUnit, header.voltageUnit, header.currentUnit, header.leakagePowerUnit,
                             header.pullingResistanceUnit})
        unitScale(unit, path);
    if (header.capacitiveLoadUnit.empty()) throw Error(path + ": header has no capacitive_load_unit");
    unitScale("1" + header.capacitiveLoadUnit, path);
    header.nomProcess = toNumber(need("nom_process"), path, "nom_process");
    header.nomTemperature = toNumber(need("nom_temperature"), path, "nom_temperature");
    header.nomVoltage = toNumber(need("nom_voltage"), path, "nom_voltage");
    header.inputRise = toNumber(need("input_threshold_pct_rise"), path, "input_threshold_pct_rise");
    header.inputFall = toNumber(need("input_threshold_pct_fall"), path, "input_threshold_pct_fall");
    header.outputRise = toNumber(need("output_threshold_pct_rise"), path, "output_threshold_pct_rise");
    header.outputFall = toNumber(need("output_threshold_pct_fall"), path, "output_threshold_pct_fall");
    header.slewLowerRise = toNumber(need("slew_lower_threshold_pct_rise"), path, "slew_lower_threshold_pct_rise");
    header.slewLowerFall = toNumber(need("slew_lower_threshold_pct_fall"), path, "slew_lower_threshold_pct_fall");
    header.slewUpperRise = toNumber(need("slew_upper_threshold_pct_rise"), path, "slew_upper_threshold_pct_rise");
    header.slewUpperFall = toNumber(need("slew_upper_threshold_pct_fall"), path, "slew_upper_threshold_pct_fall");
    if (simple.count("slew_derate_from_library"))
        header.slewDerate = toNumber(simple["slew_derate_from_library"], path, "slew_derate_from_library");
    if (header.operatingConditions.empty()) throw Error(path + ": header has no operating_conditions");

    // Check threshold order
    for (double pct : {header.inputRise, header.inputFall, header.outputRise, header.outputFall})
        if (pct <= 0.0 || pct >= 100.0) throw Error(path + ": a delay threshold lies outside 0 to 100 %");
    if (!(header.slewLowerRise < header.slewUpperRise) || !(header.slewLowerFall < header.slewUpperFall) ||
        header.slewLowerRise <= 0.0 || header.slewUpperRise >= 100.0 || header.slewLowerFall <= 0.0 ||
        header.slewUpperFall >= 100.0)
        throw Error(path + ": slew thresholds are out of order");
    return header;
}

}  // namespace dewl::kit
