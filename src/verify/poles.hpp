// Poles against ngspice .pz
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

namespace dewl::verify {

struct PolesOptions {
    // Run folder; empty means $SIGNOFF_DIR, or build/verify-poles outside signoff
    std::string folder;

    // Limit on the relative error of sigma1, in percent
    double limitPercent = 0.1;

    // R_T and C_T values of both axes; empty means the paper's grid
    std::vector<double> grid;
};

// Prints worst_error_pct, a histogram and every point past the limit as a miss, and returns 0. A deck that
// ngspice rejects, a point with no usable .pz run or a line that can't be read throws Error.
int runPolesBench(const PolesOptions& options);

// One .pz analysis of the reference ladder, whose line has R = C = scale
struct PzRun {
    double rt = 0.0;
    double ct = 0.0;
    double scale = 1.0;
    std::vector<double> poles;  // real parts as printed, negative, in 1/s
    std::string rejected;       // why the pole set can't be used, empty when it can
};

// Line scales tried at every point, in order of preference. ngspice .pz now and then loses a pole or adds a
// spurious complex pair, at different points for different scales.
const std::vector<double>& pzScales();

// The deck for these runs, with .include lines for the header and netlist that are not empty. Runs must come
// grouped by scale.
std::string polesDeck(const std::vector<PzRun>& runs, const std::string& header, const std::string& netlist);

// Read the "POINT rt ct scale" blocks of a log and their pole lines, which must be exactly the runs asked for.
// A run without 30 poles (31 with R_T > 0), all real and negative, is kept but marked rejected. ngspice's
// warning that it gave up on a run can't be placed, so there must be no more of them than rejected runs.
std::vector<PzRun> parsePzLog(const std::string& log, const std::vector<PzRun>& asked);

// The same for another circuit, whose usable runs hold `count(run)` poles
using PoleCount = std::function<int(const PzRun&)>;
std::vector<PzRun> parsePzLog(const std::string& log, const std::vector<PzRun>& asked, const PoleCount& count);

// sigma1 of one grid point in the line's normalised units, from its first usable run. Every usable run must
// agree within a relative 1e-6, and a point with none is an error.
struct PzPoint {
    double rt = 0.0;
    double ct = 0.0;
    double sigma = 0.0;
    double spread = 0.0;  // relative spread of sigma1 over the usable runs
    int usable = 0;
};
std::vector<PzPoint> pickPoles(const std::vector<PzRun>& runs);

// The pole of least magnitude, as a positive sigma
double smallestSigma(const std::vector<double>& poles);

// Indices of the errors past the limit, in order; an error equal to the limit passes
std::vector<size_t> pastLimit(const std::vector<double>& errors, double limit);

// Index of the greatest value
size_t worstIndex(const std::vector<double>& values);

}  // namespace dewl::verify
