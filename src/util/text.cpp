// Text helpers
#include "util/text.hpp"

#include <sstream>

namespace dewl {

std::vector<std::string> splitWords(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> list;
    std::string word;
    while (stream >> word) list.push_back(word);
    return list;
}

}  // namespace dewl
