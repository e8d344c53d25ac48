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

// Bilinear between the table's slews and output loads, never extrapolated, then linear in the input's split (see
// model::inputSplit) between the ramp's table and the shaped one. The split is held inside that axis, at the ramp
// below its split and at the shape past its own. A point off the slew or load axis is an error naming `what` and
// the axis.
ReceiverValue receiverAt(const ReceiverTable& table, double slew, double load, double split, const std::string& what);

// The same with the point first moved onto the table, for the guesses of an iteration
ReceiverValue receiverClamped(const ReceiverTable& table, double slew, double load, double split,
                              const std::string& what);

// The far-end slew must settle to a relative `tolerance` within `maxIterations`, or the net fails
struct ReceiverLimits {
    int maxIterations = 20;
    double tolerance = 1e-4;
};

// The far end's 20-80 % slew and split, which set the load pins' receiver capacitance
struct FarEdge {
    double slew = 0.0;
    double split = 0.5;
};

struct SettledSlew {
    double slew = 0.0;
    double split = 0.5;
    int iterations = 0;
};

// Iterate edge = solve(edge) from `start` until slew and split both settle; errors name `net`
SettledSlew settleSlew(const std::function<FarEdge(const FarEdge&)>& solve, const FarEdge& start,
                       const ReceiverLimits& limits, const std::string& net);

}  // namespace dewl::timing
