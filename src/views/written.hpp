// Written views of a net or path
#pragma once

#include <string>
#include <vector>

#include "views/design.hpp"

namespace dewl::views {

// Write TOP.v, TOP.spef and TOP.sdf into folder (made if missing), each atomically, and return their paths. The
// design is checked and every text made before the first file is written.
std::vector<std::string> writeViews(const std::string& folder, const Design& design, double tol);

}  // namespace dewl::views
