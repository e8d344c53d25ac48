// Effective-capacitance net timing
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "timing/driver_model.hpp"
#include "timing/net.hpp"

namespace dewl::timing {

// Wire and far-end load of one net (ohm, farad)
struct Wire {
    double resistance = 0.0;
    double capacitance = 0.0;
    double load = 0.0;
};

// Delay and slew thresholds as shares of the swing
struct Thresholds {
    double delay = 0.5;
    double slewLower = 0.2;
    double slewUpper = 0.8;
};

// Ceff must settle to a relative `tolerance` within `maxIterations`, or the net fails
struct CeffLimits {
    int maxIterations = 30;
    double tolerance = 1e-4;
    bool holdTotal = true;   // refuse a wire and load past the driver's loads, not only a Ceff past them
};

// A line solved for R_T and C_T (normalised to the wire), shared with the calls just before on this thread, because a
// net's iterations solve the same line more than once
std::shared_ptr<const line::Line> solvedLine(double rt, double ct);

// line::pwlResponse of a source whose times strictly rise, summed so that settled terms cost nothing
double sourceResponse(const line::Line& line, line::Quantity quantity, const Source& source, double t);

// The same for many times of one source: each pole's slope changes are decayed to every breakpoint once, so that a
// time costs one term per pole. The line and source must outlive it.
class SourceResponse {
public:
    SourceResponse(const line::Line& line, line::Quantity quantity, const Source& source);
    double operator()(double t) const;

private:
    const Source& source_;
    const std::vector<double>& sigmas_;
    const std::vector<double>& residues_;
    double final_;
    std::vector<double> change_;     // slope change at each breakpoint
    std::vector<double> decayed_;    // live poles of each breakpoint, sum of earlier changes times expm1(-sigma age)
    std::vector<size_t> rowStart_;   // [breakpoint], where its live poles start in decayed_
    std::vector<double> earlier_;    // [breakpoint], slope changes before it

    double decayed(size_t breakpoint, size_t pole) const {
        size_t at = rowStart_[breakpoint] + pole;
        return at < rowStart_[breakpoint + 1] ? decayed_[at] : -earlier_[breakpoint];
    }
    std::vector<double> settledWeight_;  // [pole], residue over sigma summed from that pole on
    mutable std::vector<double> atBreakpoint_;  // [breakpoint], the poles' part there, NaN until asked for
    std::vector<double> summedChange_;   // [breakpoint], slope changes up to and with it
};

// Time one edge of a wire driven by one arc's model at the given input slew and tail ratio (0 takes a straight
// ramp); errors name `net`
EdgeResult timeEdge(const DriverTable& table, double inputSlew, const Wire& wire, const Thresholds& thresholds,
                    const CeffLimits& limits, const std::string& net, double inputTail = 0.0);

// The same with a fixed R_T and source, skipping Ceff (for playback and tests), and on a line already solved for
// R_T and the wire. Neither fills the step-response figures that describeLine adds.
EdgeResult driveLine(double driverResistance, const Source& source, const Wire& wire, const Thresholds& thresholds);
EdgeResult driveLine(const line::Line& line, double driverResistance, const Source& source, const Wire& wire,
                     const Thresholds& thresholds);

// Fill an edge's t0.9 (exact and by equation (4)) and Elmore delay for its R_T on the wire
void describeLine(EdgeResult& edge, const Wire& wire);

}  // namespace dewl::timing
