// SDF writer
#pragma once

#include <string>

#include "views/design.hpp"

namespace dewl::views {

// SDF 3.0 in ps with four decimals: an IOPATH of each wire's driver at its cell delays, rise and fall by the output
// edge, and an INTERCONNECT from the driver pin to each load pin at the wire delays
std::string sdfText(const Design& design);

}  // namespace dewl::views
