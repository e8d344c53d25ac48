// Driver model fit
#pragma once

#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "model/driver.hpp"
#include "timing/driver_model.hpp"
#include "timing/engine.hpp"
#include "util/progress.hpp"
#include "views/drivers.hpp"

namespace dewl::characterise {

// lumped.json as a driver file: every arc and input edge with its lumped waveforms at every slew and load, and
// neither R_T nor sources yet. A missing, garbled or inconsistent file is an error naming it.
views::DriverFile readLumpedWaveforms(const std::string& path);

// A fit net: the driver on a 30-stage pi ladder of one layer and length, into a lumped load
struct FitNet {
    std::string driver;
    std::string layer;
    double lengthUm = 0.0;
    double load = 0.0;   // F
};

// tests/cases/fit_nets.csv; a missing or garbled file is an error naming it
std::vector<FitNet> readFitNets(const std::string& path);

// Set R_T per slew (ohm) and the Ceff match level of a table whose waveforms are filled, and build its sources
void setResistance(model::DriverTable& table, const std::vector<double>& resistance, double matchLevel = 0.5);

// A fit net as ngspice timed it at transistor level (s, from the input's 50 % crossing)
struct FitReference {
    timing::Wire wire;
    FitNet net;
    double delay = 0.0;
    double slew = 0.0;
};

// Error of a figure as a share of max(5 % of the reference, 2 ps)
double errorRatio(double predicted, double reference);

// Whether a fit net's figure is past 3 % of the transistor-level one, or 1.2 ps where that is larger
bool pastFitShare(double predicted, double reference);

// Worst delay and slew errors of one slew's fit nets, each the largest in size with its sign
std::pair<double, double> worstErrors(const views::FitSlew& slew);

// R_T at one slew and its cost, the sum of squared error ratios of far-end delay and slew over the references
struct SlewFit {
    double resistance = 0.0;
    double cost = 0.0;
};

// Bounds of R_T at one slew (ohm): a tenth and ten times the resistance the arc's lumped waveform at its largest
// load shows over the 50 to 80 % part of the swing, (t80 - t50) / (C ln 2.5)
std::pair<double, double> resistanceBounds(const model::DriverTable& arc, size_t slewIndex);

// A fitted R_T within a thousandth (in log) of either bound is a failed fit, an error naming the arc, slew and bound
void refuseBound(const model::DriverTable& arc, size_t slewIndex, double resistance, double lowest, double highest);

// R_T at one slew (index into the arc's axis) that best fits the references, by least squares of the error ratios
SlewFit fitResistance(const model::DriverTable& arc, size_t slewIndex, const std::vector<FitReference>& references,
                      const timing::Thresholds& thresholds, double matchLevel = 0.5);

// Index of the least value, the first of equal ones; an empty list is an error
size_t leastIndex(const std::vector<double>& values);

// Fit nets grouped by wire resistance inside each layer family (timing::layerFamilies), in ascending least
// resistance: each group holds the indices of one family's nets whose wire resistance lies within a quarter of the
// group's least one. A reference without a positive wire resistance and capacitance is an error.
std::vector<std::vector<size_t>> wireGroups(const std::vector<FitReference>& references);

// Ohms per farad of the layer family that holds a group's nets, its least ratio
double familyRatio(const std::vector<FitReference>& references, const std::vector<size_t>& group);

// R_T and Ceff match level at one slew and one wire knot, and the cost they leave
struct KnotFit {
    double resistance = 0.0;
    double matchLevel = 0.5;
    double cost = 0.0;
};

// R_T and match level (0.50 to 0.95) at one slew that best fit the references, by alternating golden-section
// searches from `start`. With `anchor`, a small penalty draws both toward it, so a wire on which R_T hardly
// matters keeps its neighbour's values.
KnotFit fitKnot(const model::DriverTable& arc, size_t slewIndex, const std::vector<FitReference>& references,
                const timing::Thresholds& thresholds, const KnotFit& start, const KnotFit* anchor = nullptr);

// One arc's share of a fit-net deck: its related pin and input edge, its slews first to last (not included) and its
// count of fit nets
struct FitShare {
    std::string relatedPin;
    bool inputRising = true;
    size_t first = 0;
    size_t last = 0;
    size_t nets = 0;
};

// Far-end delay and 20-80 % slew of one fit net at one slew, the delay from the input's threshold crossing (s)
struct FitTiming {
    double delay = 0.0;
    double slew = 0.0;
};

// Every share's timings, [share][slew - first][net], from the fitnet lines of a fit-net deck's log, each line naming
// its pin, edge, slew and net. A garbled line, a line that no share holds, or a slew and net of a share without a
// line is an error naming the deck.
std::vector<std::vector<std::vector<FitTiming>>> readFitLog(const std::string& log, const std::string& deckPath,
                                                            const std::vector<FitShare>& shares);

// Run the fit nets of every arc in ngspice and fit R_T and the Ceff match level per slew at every wire knot, with the
// ngspice runs under outDir/runs/fit, each cell's arcs in as few processes as keep `parallel` slots busy. Each
// arc's lines per slew go to the progress log. Nets of a driver past its max_capacitance are left out and named. A
// fit that leaves a fit net past 3 % (or 1.2 ps) of its transistor-level delay or slew is an error naming the arc,
// slew and net. An empty fitNetsPath takes the source tree's tests/cases/fit_nets.csv.
views::DriverFile fitDrivers(const std::string& lumpedJsonPath, const std::string& libertyPath,
                             const std::string& netlistDir, const std::string& outDir, const std::string& corner,
                             int parallel, Progress& progress, const std::string& fitNetsPath = "");

}  // namespace dewl::characterise
