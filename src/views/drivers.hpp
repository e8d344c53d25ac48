// drivers.json
#pragma once

#include <string>
#include <vector>

#include "model/driver.hpp"

namespace dewl::views {

// How one fit net came out at one input slew (errors as shares of the transistor-level figure)
struct FitNetError {
    std::string layer;
    double lengthUm = 0.0;
    double load = 0.0;          // F
    double delayError = 0.0;
    double slewError = 0.0;
};

struct FitSlew {
    double slew = 0.0;          // s
    std::vector<FitNetError> nets;
};

// One arc and input edge of a cell, with how its fit went
struct DriverEntry {
    model::DriverTable table;
    std::vector<FitSlew> fit;
};

struct DriverFile {
    std::string corner;
    double vdd = 0.0;
    std::vector<DriverEntry> entries;
};

// R_T is written in kilohms (Liberty's pulling_resistance_unit), times in ns and loads in pF
void writeDrivers(const std::string& path, const DriverFile& file);

// The text of drivers.json: the file's arcs, and the arcs of the carried cells copied unchanged from the drivers.json
// at previousPath. Cells follow `order`, or the order met when it is empty. A carried cell that file lacks, a file of
// another corner or an order that does not name every cell once is an error.
std::string driversText(const DriverFile& file, const std::vector<std::string>& order = {},
                        const std::string& previousPath = "", const std::vector<std::string>& carried = {});

// A missing, garbled or inconsistent file is an error naming it
DriverFile readDrivers(const std::string& path);

}  // namespace dewl::views
