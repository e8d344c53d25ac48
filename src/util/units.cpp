// Unit parsing and printing
#include "util/units.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

#include "util/error.hpp"

namespace dewl {

namespace {

struct Split {
    double value = 0.0;
    std::string suffix;
};

Split splitNumber(const std::string& text, const std::string& what) {
    if (text.empty()) throw Error(what + ": empty value");
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(value)) throw Error(what + ": '" + text + "' is not a number");
    Split split;
    split.value = value;
    for (const char* c = end; *c; ++c) split.suffix.push_back(static_cast<char>(std::tolower(*c)));
    return split;
}

double scaleFor(const std::map<std::string, double>& table, const Split& split, const std::string& text,
                const std::string& what) {
    auto found = table.find(split.suffix);
    if (found == table.end()) throw Error(what + ": unknown unit in '" + text + "'");
    return split.value * found->second;
}

}  // namespace

double parseNumber(const std::string& text, const std::string& what) {
    Split split = splitNumber(text, what);
    if (!split.suffix.empty()) throw Error(what + ": '" + text + "' is not a plain number");
    return split.value;
}

double parseLengthUm(const std::string& text) {
    static const std::map<std::string, double> units = {{"um", 1.0}, {"mm", 1e3}, {"nm", 1e-3}, {"m", 1e6}};
    Split split = splitNumber(text, "length");
    if (split.suffix.empty()) throw Error("length: '" + text + "' has no unit (write 1500um or 1.5mm)");
    double length = scaleFor(units, split, text, "length");
    if (!(length > 0.0)) throw Error("length: '" + text + "' is not positive");
    return length;
}

double parseCapacitance(const std::string& text, double defaultScale) {
    static const std::map<std::string, double> units = {
        {"f", 1e-15}, {"ff", 1e-15}, {"p", 1e-12}, {"pf", 1e-12}, {"n", 1e-9}, {"nf", 1e-9}, {"a", 1e-18}, {"af", 1e-18}};
    Split split = splitNumber(text, "capacitance");
    double value = split.suffix.empty() ? split.value * defaultScale : scaleFor(units, split, text, "capacitance");
    if (value < 0.0) throw Error("capacitance: '" + text + "' is negative");
    return value;
}

double parseResistance(const std::string& text) {
    static const std::map<std::string, double> units = {
        {"", 1.0}, {"ohm", 1.0}, {"k", 1e3}, {"kohm", 1e3}, {"meg", 1e6}, {"m", 1e-3}};
    Split split = splitNumber(text, "resistance");
    double value = scaleFor(units, split, text, "resistance");
    if (value < 0.0) throw Error("resistance: '" + text + "' is negative");
    return value;
}

double parseTime(const std::string& text, double defaultScale) {
    static const std::map<std::string, double> units = {
        {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"n", 1e-9}, {"ps", 1e-12}, {"p", 1e-12}, {"fs", 1e-15}};
    Split split = splitNumber(text, "time");
    double value = split.suffix.empty() ? split.value * defaultScale : scaleFor(units, split, text, "time");
    if (value < 0.0) throw Error("time: '" + text + "' is negative");
    return value;
}

double parseFraction(const std::string& text) {
    Split split = splitNumber(text, "tolerance");
    double value = 0.0;
    if (split.suffix == "%") value = split.value / 100.0;
    else if (split.suffix.empty()) value = split.value;
    else throw Error("tolerance: '" + text + "' must be written 3% or 0.03");
    if (!(value > 0.0) || value >= 1.0) throw Error("tolerance: '" + text + "' must lie between 0 and 100%");
    return value;
}

std::string femto(double farad) {
    std::ostringstream text;
    text.precision(4);
    text << farad * 1e15 << " fF";
    return text.str();
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(digits);
    text << value;
    return text.str();
}

}  // namespace dewl
