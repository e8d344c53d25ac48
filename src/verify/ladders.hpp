// Ladders and the line against ngspice
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "ladder/ladder.hpp"
#include "ladder/paper.hpp"
#include "line/line.hpp"

namespace dewl::verify {

// Bounds of the bench's four figures, for its histograms and misses
struct LadderLimits {
    double rempPoints = 0.2;
    double delayPercent = 0.1;
    double linePercent = 0.1;
    double coefficient = 0.01;
};

struct LaddersOptions {
    // Run folder; empty means $SIGNOFF_DIR, or build/verify-ladders outside signoff
    std::string folder;

    // R_T and C_T values of both axes; empty means the paper's grid
    std::vector<double> grid;

    // REMP tolerances of the tables whose ladders are checked
    std::vector<double> tolerances{0.10, 0.03};

    // The fixture of the paper's table 1, whose ladder entries are checked too; empty leaves them out
    std::string paper = "tests/fixtures/paper_table1.txt";

    // ngspice runs at once
    int jobs = 2;

    LadderLimits limits;
};

// Prints remp_error_pts, delay_error_pct, line_delay_error_pct and t09_coefficient_error, each with a histogram and
// its misses, and returns 0. Where dewl itself fails (a choice, a pole or a crossing that throws) the case is a named
// miss of 100, in percent or percentage points, and a t0.9 fit it can't make sets the coefficient error to 100. A
// reference run that fails, a line that can't be read, a missing measure or an unusable .pz run throws Error.
int runLaddersBench(const LaddersOptions& options);

// One ladder to check: the tolerance of the table that names it and its point, or why the table named none there
struct LadderCase {
    std::string origin;  // "10 %", "3 %", or "fixed" for the three-stage ladders at R_T = C_T = 0
    ladder::Kind kind = ladder::Kind::L;
    int stages = 0;
    double rt = 0.0;
    double ct = 0.0;
    std::string failure;  // the choice's error, empty when a ladder was named

    // "pi2 at rt 0.1 ct 0 (10 %)"
    std::string name() const;
};

// Every ladder that dewl table names over the grid at each tolerance (the lumped entries R, C and N left out), then
// L3, pi3 and T3 at R_T = C_T = 0
std::vector<LadderCase> ladderCases(const std::vector<double>& grid, const std::vector<double>& tolerances,
                                    const std::vector<ladder::PaperTable>& paper = {});

// Transient steps of a reference run, which are all at most its length over this
constexpr int transientSteps = 4000;

// One point of a reference run, in the line's units (R = C = 1, times in CR)
struct ReferencePoint {
    double rt = 0.0;
    double ct = 0.0;
    double stop = 0.0;  // transient length
    double rise = 0.0;  // input ramp
    int steps = transientSteps;

    // Far-end 50 % and 90 % times from the ramp's midpoint, as read back
    double t50 = 0.0;
    double t90 = 0.0;
};

// A point whose run lasts four times the Elmore delay of one L section (the slowest ladder of all), ramped in a
// ten-millionth of that
ReferencePoint referencePoint(double rt, double ct, int steps = transientSteps);

// Poles of the reference ladder at a point: one per node with capacitance that the source doesn't drive
int referencePoleCount(ladder::Kind kind, int stages, double rt, double ct);

// The reference deck of a ladder from its kind's own template, at points that all have R_T = 0 or all R_T > 0. With
// `poles` each point runs .pz, echoing "POINT rt ct 1", before its transient.
std::string referenceDeck(ladder::Kind kind, int stages, const std::vector<ReferencePoint>& points, bool poles);

// Read the "TIMES rt ct" to "END rt ct" blocks of a log, which must be exactly the points asked for, each holding
// one t50 and one t90 line and nothing else. The times returned are taken from the input ramp's midpoint.
std::vector<ReferencePoint> parseTimesLog(const std::string& log, const std::vector<ReferencePoint>& asked);

// |dewl's signed REMP - (sigma1 of the ladder - sigma1 of the 30-stage ladder) / sigma1 of the 30-stage ladder|,
// in percentage points; dewl's REMP is a share
double rempErrorPoints(double remp, double ladderSigma, double pi30Sigma);

// |value / reference - 1| in percent
double timeErrorPercent(double value, double reference);

// Values of one figure, each named
struct NamedErrors {
    std::vector<std::string> names;
    std::vector<double> errors;

    void add(const std::string& name, double error);
};

}  // namespace dewl::verify
