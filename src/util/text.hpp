// Text helpers
#pragma once

#include <string>
#include <vector>

namespace dewl {

// The whitespace-separated words of a line
std::vector<std::string> splitWords(const std::string& line);

}  // namespace dewl
