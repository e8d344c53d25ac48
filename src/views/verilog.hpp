// Structural Verilog writer
#pragma once

#include <string>

#include "views/design.hpp"

namespace dewl::views {

// Module `top` with port in, the output ports and one wire a net; each instance's other inputs are tied to
// constants and power pins are left to Liberty
std::string verilogText(const Design& design);

}  // namespace dewl::views
