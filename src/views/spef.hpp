// SPEF writer
#pragma once

#include <string>

#include "views/design.hpp"

namespace dewl::views {

// The smallest pi ladder whose REMP at both edges' R_T and C_T lies within tol; past ladder::maxStages it is an
// error naming the wire
int piStages(const Wire& wire, double tol);

// SPEF (IEEE 1481) of the design's wires in ns, fF and ohm, each wire as the pi ladder piStages gives
std::string spefText(const Design& design, double tol);

}  // namespace dewl::views
