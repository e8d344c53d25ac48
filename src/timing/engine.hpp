// Effective-capacitance net timing
#pragma once

#include <string>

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

// line::pwlResponse of a source whose times strictly rise, summed so that settled terms cost nothing
double sourceResponse(const line::Line& line, line::Quantity quantity, const Source& source, double t);

// Time one edge of a wire driven by one arc's model at the given input slew and tail ratio (0 takes a straight
// ramp); errors name `net`
EdgeResult timeEdge(const DriverTable& table, double inputSlew, const Wire& wire, const Thresholds& thresholds,
                    const CeffLimits& limits, const std::string& net, double inputTail = 0.0);

// The same with a fixed R_T and source, skipping Ceff (for playback and tests)
EdgeResult driveLine(double driverResistance, const Source& source, const Wire& wire, const Thresholds& thresholds);

}  // namespace dewl::timing
