// Cell model files
#pragma once

#include <string>
#include <vector>

#include "char/characterise.hpp"
#include "char/model.hpp"

namespace dewl::characterise {

// One characterised cell as dewl keeps it beside the Liberty: the whole model in SI units, the corner it was taken
// at, and the table intervals that refinement left predicted to miss
struct CellRecord {
    std::string corner;
    double vdd = 0.0;
    double temperature = 0.0;
    CellModel model;
    std::vector<RemainingMiss> misses;
};

// Every double is written so that it reads back exactly
std::string cellJson(const CellRecord& record);

// A garbled or incomplete text, or tables whose sizes disagree with their axes, is an error naming `what`
CellRecord parseCellJson(const std::string& text, const std::string& what);

void writeCellFile(const std::string& path, const CellRecord& record);

// A missing or garbled file is an error naming it
CellRecord readCellFile(const std::string& path);

}  // namespace dewl::characterise
