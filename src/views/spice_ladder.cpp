// SPICE ladder subcircuits
#include "views/spice_ladder.hpp"

#include <cmath>
#include <sstream>

#include "util/error.hpp"

namespace dewl::views {

namespace {

std::string value(double number) {
    std::ostringstream text;
    text.precision(12);
    text << number;
    return text.str();
}

}  // namespace

std::string ladderSubckt(ladder::Kind kind, int stages, double resistance, double capacitance, const std::string& name,
                         const std::string& comment) {
    if (stages < 1) throw Error("ladder: stage count must be at least 1");
    if (!(resistance > 0.0) || !(capacitance > 0.0) || !std::isfinite(resistance) || !std::isfinite(capacitance))
        throw Error("ladder: the line needs a positive resistance and capacitance");
    std::ostringstream out;
    std::istringstream lines(comment);
    std::string line;
    while (std::getline(lines, line)) out << "* " << line << "\n";
    out << ".subckt " << name << " near far\n";

    // Number the nodes between sections; a T section has its own middle node
    const double r = resistance / stages;
    const double c = capacitance / stages;
    auto node = [&](int section) {
        if (section == 0) return std::string("near");
        if (section == stages) return std::string("far");
        return "n" + std::to_string(section);
    };
    for (int k = 1; k <= stages; ++k) {
        std::string from = node(k - 1), to = node(k), index = std::to_string(k);
        switch (kind) {
            case ladder::Kind::L:
                out << "r" << index << " " << from << " " << to << " " << value(r) << "\n"
                    << "c" << index << " " << to << " 0 " << value(c) << "\n";
                break;
            case ladder::Kind::Pi:
                out << "c" << index << "a " << from << " 0 " << value(c / 2) << "\n"
                    << "r" << index << " " << from << " " << to << " " << value(r) << "\n"
                    << "c" << index << "b " << to << " 0 " << value(c / 2) << "\n";
                break;
            case ladder::Kind::T: {
                std::string middle = "m" + index;
                out << "r" << index << "a " << from << " " << middle << " " << value(r / 2) << "\n"
                    << "c" << index << " " << middle << " 0 " << value(c) << "\n"
                    << "r" << index << "b " << middle << " " << to << " " << value(r / 2) << "\n";
                break;
            }
        }
    }
    out << ".ends " << name << "\n";
    return out.str();
}

}  // namespace dewl::views
