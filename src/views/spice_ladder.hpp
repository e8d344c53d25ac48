// SPICE ladder subcircuits
#pragma once

#include <string>

#include "ladder/ladder.hpp"

namespace dewl::views {

// A .subckt of the line as an n-stage ladder of total resistance (ohm) and capacitance (F), ports near and far,
// each section written as the ladder kind defines it. R_T and C_T stay outside it. `comment` becomes the first lines.
std::string ladderSubckt(ladder::Kind kind, int stages, double resistance, double capacitance, const std::string& name,
                         const std::string& comment);

}  // namespace dewl::views
