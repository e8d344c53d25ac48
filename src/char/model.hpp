// Characterised cell models
#pragma once

#include <vector>

#include "model/cell.hpp"

namespace dewl::characterise {

using model::CellModel;
using model::EdgeTables;
using model::Grid;
using model::LeakageState;
using model::LibraryModel;
using model::PinCapacitance;
using model::ReceiverTable;

// Output levels of lumped.json, as shares of the swing
const std::vector<double>& waveformLevels();

}  // namespace dewl::characterise
