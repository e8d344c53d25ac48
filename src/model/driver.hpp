// Driver model tables
#pragma once

#include <string>
#include <vector>

#include "line/line.hpp"

namespace dewl::model {

// Output of a cell on a lumped load: crossing times (s, from the input's 50 % crossing) of levels (share of the
// swing, for a falling output the share of the fall)
struct Waveform {
    std::vector<double> levels;
    std::vector<double> times;
};

// Source behind R_T, normalised to the swing, times in seconds from the input's 50 % crossing
using Source = line::Pwl;

double sourceValue(const Source& source, double t);

// Voltage across a lumped load charged through R_T (time constant tau) by the source, from rest at its first value
double lumpedResponse(const Source& source, double tau, double t);

// First time the lumped response reaches `level`; an error when it never does
double lumpedCrossing(const Source& source, double tau, double level);

// Driver model of one arc and input edge: R_T per input slew and a source at every grid point
struct DriverTable {
    std::string cell;
    std::string relatedPin;
    std::string pin;
    bool inputRising = true;
    bool outputRising = true;
    std::vector<double> slews;                  // s
    std::vector<double> loads;                  // F
    std::vector<double> resistance;             // ohm, one per slew
    double matchLevel = 0.5;                    // share of the swing up to which Ceff takes the line's charge
    std::vector<double> wireResistances;        // ohm, ascending; empty when R_T and the match level follow slew alone
    std::vector<double> wireRatios;             // ohm/F of each knot's layer family, its least resistance over capacitance
    double wireLimit = 0.0;                     // ohm, the most resistive fit net; 0 when the fit set none
    std::vector<std::vector<double>> resistanceScale;  // [slew][wire], R_T on that wire over resistance[slew]
    std::vector<std::vector<double>> matchLevels;      // [slew][wire]
    std::vector<std::vector<Source>> sources;   // [slew][load]
    std::vector<std::vector<Waveform>> waveforms;  // [slew][load], the lumped output each source reproduces

    // Input shapes past the straight ramp, by their tail ratio (see inputTail), with the lumped output at every
    // grid point. Empty when the arc was characterised with ramps alone.
    double rampTail = 1.0 / 6.0;                // tail ratio of a straight ramp between the slew thresholds
    std::vector<double> shapes;                 // tail ratios, ascending, each past rampTail
    std::vector<double> shapedSlews;            // s, axes of the shaped grids, spanning slews and loads
    std::vector<double> shapedLoads;            // F
    std::vector<std::vector<std::vector<Waveform>>> shapedWaveforms;  // [shape][shaped slew][shaped load]

    // Starts short of the rail: the lumped output released `startShare` of the swing short of the rail it leaves, at
    // each start slew's release time (s from the input's 50 % crossing, negative), and the share of that deficit
    // left where the rail waveform of the same point crosses each kept level. No start table when startShare is 0.
    double startShare = 0.0;
    std::vector<double> startSlews;             // s, spanning slews
    std::vector<double> startLoads;             // F, spanning loads
    std::vector<double> startReleases;          // s, one per start slew
    std::vector<std::vector<std::vector<double>>> persistence;  // [start slew][start load][level]
};

// Level of the input edge's tail, as a share of the swing
constexpr double tailLevel = 0.9;

// Tail ratio of an input edge, (t90 - t_upper) / (t_upper - t_lower), from its crossings of the lower and upper slew
// thresholds and of tailLevel. A straight ramp between 20 and 80 % gives 1/6, the far end of a long wire about 1/2.
// Crossings out of order are an error.
double inputTail(double lower, double upper, double end);

// Tail ratio of a straight ramp whose slew is measured between the given shares of the swing
double rampTail(double slewLower, double slewUpper);

// Far end of an open distributed RC line (R_T = C_T = 0) driven by a ramp lasting `rampTime` line time constants,
// as a share of the swing at time t (same unit), from rest at t = 0
double lineRampResponse(double rampTime, double t);

// Levels at which lumped waveforms are kept: 0.01 to 0.10, every 0.05 to 0.90, then to 0.99
const std::vector<double>& waveformLevels();

// Fill a table's waveforms from its sources: each source behind its R_T into its own grid load
void recoverWaveforms(DriverTable& table);

// Check a table's axes and source grid have matching sizes; an error names `what`
void checkTable(const DriverTable& table, const std::string& what);

}  // namespace dewl::model
