// Cell LEF size
#pragma once

#include <string>

namespace dewl::kit {

struct CellSize {
    double width = 0.0;   // um
    double height = 0.0;  // um
    double area() const { return width * height; }
};

// SIZE of a MACRO in a cell LEF; a missing macro or size is an error naming it
CellSize readCellSize(const std::string& path, const std::string& cellName);

// Whether a cell LEF holds a MACRO of that name; an unreadable file is an error naming it
bool hasMacro(const std::string& path, const std::string& cellName);

}  // namespace dewl::kit
