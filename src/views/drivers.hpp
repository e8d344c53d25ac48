// Driver model files
#pragma once

#include <cstdint>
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

// What the driver fit of one run gives: every arc of its cells
struct DriverFile {
    std::string corner;
    double vdd = 0.0;
    std::vector<DriverEntry> entries;
};

// The driver model of one cell at one corner, as drivers/CELL.bin keeps it
struct DriverCell {
    std::string corner;
    double vdd = 0.0;
    std::string cell;
    std::vector<model::DriverTable> arcs;
};

// drivers/CELL.bin in a library folder
std::string driverFilePath(const std::string& folder, const std::string& cell);

// The bytes of a driver model file. Numbers are stored as the machine's doubles, so they read back exactly: R_T in
// kilohms (Liberty's pulling_resistance_unit), times in ns, loads in pF and sources as shares of the swing. Each
// table's lumped waveforms are worked out here from its sources, so a reader need not. An arc of another cell, or an
// arc whose table does not check, is an error.
std::string driverCellBytes(const DriverCell& cell);

// The cells of a fit, one DriverCell each in the order met
std::vector<DriverCell> driverCells(const DriverFile& file);

// Write atomically
void writeDriverCell(const std::string& path, const DriverCell& cell);

// A missing, cut, garbled or inconsistent file is an error naming it
DriverCell readDriverCell(const std::string& path);

// The checksum that ends a driver model file, over the bytes before it
uint64_t driverChecksum(const std::string& bytes);

}  // namespace dewl::views
