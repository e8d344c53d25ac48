// Driver model
#pragma once

#include <string>
#include <vector>

#include "model/driver.hpp"

namespace dewl::timing {

using model::checkTable;
using model::DriverTable;
using model::lumpedCrossing;
using model::lumpedResponse;
using model::recoverWaveforms;
using model::Source;
using model::sourceValue;
using model::Waveform;
using model::waveformLevels;

// Sample v + R_T C dv/dt at each level's crossing, with a lead-in from rest and a settling tail to the rail.
// A waveform whose crossing times do not rise with its levels is an error naming `what`.
Source buildSource(const Waveform& waveform, double driverResistance, double load, const std::string& what);

// Position of a value on an ascending axis: between index and index + 1 at weight (0 to 1)
struct AxisPoint {
    size_t index = 0;
    double weight = 0.0;
};

// Locate a value; one past either end is an error naming `what` and the axis limits
AxisPoint locate(const std::vector<double>& axis, double value, const std::string& what);

// Source of a table between grid points, never extrapolated. The lumped waveforms of the four grid points around
// are interpolated level by level, and the source is built afresh from the result at R_T of the slew.
Source interpolateSource(const DriverTable& table, double slew, double load);

// The same, built behind a given R_T (ohm), for an input edge of the given tail ratio
Source interpolateSource(const DriverTable& table, double slew, double load, double driverResistance,
                         double tail = 0.0);

// Lumped waveform between grid points, each level's crossing time interpolated bilinearly in slew and load, then
// linearly in the input's tail ratio between the ramp and the table's shapes. The tail is held inside that axis: at
// or below the ramp's it is taken as the ramp, past the last shape as the last shape, because no input with a longer
// tail is characterised.
Waveform interpolateWaveform(const DriverTable& table, double slew, double load, double tail = 0.0);
double interpolateResistance(const DriverTable& table, double slew);

// Lumped waveform that follows the one at `leadLoad` up to the first kept level at or past `level`, then charges
// `load` from that crossing. At each level the cell's current is taken as a function of time alone, read from the
// table's waveforms at every grid load, because under a slow input ramp the drive grows with time and not with load.
Waveform switchedWaveform(const DriverTable& table, double slew, double leadLoad, double load, double level,
                          double tail = 0.0);

// Wires grouped into layer families by their ohms per farad: indices in ascending ratio, a family holding every wire
// within a quarter above its least ratio. A wire without positive resistance and capacitance is an error.
std::vector<std::vector<size_t>> layerFamilies(const std::vector<double>& resistances,
                                               const std::vector<double>& capacitances);

// R_T and Ceff match level of a net whose wire has the given resistance (ohm) and capacitance (F). Within each layer
// family of knots the values are interpolated in the log of the wire resistance, and the nearest knot's values hold
// outside them; between families they are interpolated in the log of the ohms per farad, and the nearest family's
// hold outside. A table without knots gives the slew's own.
double driveResistance(const DriverTable& table, double slew, double wireResistance, double wireCapacitance);
double driveMatchLevel(const DriverTable& table, double slew, double wireResistance, double wireCapacitance);

}  // namespace dewl::timing
