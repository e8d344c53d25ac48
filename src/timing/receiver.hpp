// Receiver capacitance of load pins
#pragma once

#include <functional>
#include <string>

#include "model/cell.hpp"

namespace dewl::timing {

using model::checkReceiver;
using model::ReceiverTable;

// Both windows of a receiver table at one slew and output load (F)
struct ReceiverValue {
    double first = 0.0;    // before the delay threshold
    double second = 0.0;   // after it
};

// Bilinear between the table's slews and output loads, never extrapolated; a point off either axis is an error naming
// `what` and the axis
ReceiverValue receiverAt(const ReceiverTable& table, double slew, double load, const std::string& what);

// The same with the point first moved onto the table, for the guesses of an iteration
ReceiverValue receiverClamped(const ReceiverTable& table, double slew, double load, const std::string& what);

// The far-end slew must settle to a relative `tolerance` within `maxIterations`, or the net fails
struct ReceiverLimits {
    int maxIterations = 20;
    double tolerance = 1e-4;
};

struct SettledSlew {
    double slew = 0.0;
    int iterations = 0;
};

// Iterate slew = solve(slew) from `start`; errors name `net`
SettledSlew settleSlew(const std::function<double(double)>& solve, double start, const ReceiverLimits& limits,
                       const std::string& net);

}  // namespace dewl::timing
