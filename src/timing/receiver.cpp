// Receiver capacitance of load pins
#include "timing/receiver.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "util/error.hpp"

namespace dewl::timing {

namespace {

// Index of the interval holding `value`, the last one for the axis end
size_t intervalOf(const std::vector<double>& axis, double value) {
    size_t k = 0;
    while (k + 2 < axis.size() && value > axis[k + 1]) ++k;
    return k;
}

ReceiverValue bilinear(const std::vector<double>& slews, const std::vector<double>& loads, const model::Grid& first,
                       const model::Grid& second, double slew, double load) {
    size_t i = intervalOf(slews, slew);
    size_t j = intervalOf(loads, load);
    double u = std::clamp((slew - slews[i]) / (slews[i + 1] - slews[i]), 0.0, 1.0);
    double v = std::clamp((load - loads[j]) / (loads[j + 1] - loads[j]), 0.0, 1.0);
    auto blend = [&](const model::Grid& grid) {
        return (1 - u) * (1 - v) * grid[i][j] + (1 - u) * v * grid[i][j + 1] + u * (1 - v) * grid[i + 1][j] +
               u * v * grid[i + 1][j + 1];
    };
    return {blend(first), blend(second)};
}

// Blend the ramp's table and the shaped one by the input's split
ReceiverValue shaped(const ReceiverTable& table, double slew, double load, double split, const std::string& what) {
    if (!std::isfinite(split)) throw Error(what + ": receiver lookup of a split that is not finite");
    ReceiverValue ramp = bilinear(table.slews, table.loads, table.first, table.second, slew, load);
    if (table.shapeSplit == 0.0) return ramp;
    double weight = std::clamp((split - table.rampSplit) / (table.shapeSplit - table.rampSplit), 0.0, 1.0);
    if (weight == 0.0) return ramp;
    ReceiverValue line =
        bilinear(table.shapedSlews, table.shapedLoads, table.shapedFirst, table.shapedSecond, slew, load);
    return {ramp.first + weight * (line.first - ramp.first), ramp.second + weight * (line.second - ramp.second)};
}

}  // namespace

ReceiverValue receiverAt(const ReceiverTable& table, double slew, double load, double split, const std::string& what) {
    checkReceiver(table, what);
    auto outside = [](const std::vector<double>& axis, double value) {
        return !std::isfinite(value) || value < axis.front() * (1 - 1e-9) || value > axis.back() * (1 + 1e-9);
    };
    if (outside(table.slews, slew)) {
        std::ostringstream text;
        text << what << ": slew " << slew * 1e12 << " ps lies off the receiver capacitance axis "
             << table.slews.front() * 1e12 << " to " << table.slews.back() * 1e12 << " ps";
        throw Error(text.str());
    }
    if (outside(table.loads, load)) {
        std::ostringstream text;
        text << what << ": output load " << load * 1e15 << " fF lies off the receiver capacitance axis "
             << table.loads.front() * 1e15 << " to " << table.loads.back() * 1e15 << " fF";
        throw Error(text.str());
    }
    return shaped(table, slew, load, split, what);
}

ReceiverValue receiverClamped(const ReceiverTable& table, double slew, double load, double split,
                              const std::string& what) {
    checkReceiver(table, what);
    if (!std::isfinite(slew) || !std::isfinite(load)) throw Error(what + ": receiver lookup of a value that is not finite");
    return shaped(table, std::clamp(slew, table.slews.front(), table.slews.back()),
                  std::clamp(load, table.loads.front(), table.loads.back()), split, what);
}

SettledSlew settleSlew(const std::function<FarEdge(const FarEdge&)>& solve, const FarEdge& start,
                       const ReceiverLimits& limits, const std::string& net) {
    if (!(start.slew > 0.0)) throw Error(net + ": the receiver iteration needs a positive starting slew");
    SettledSlew settled;
    FarEdge edge = start;
    while (settled.iterations < limits.maxIterations) {
        ++settled.iterations;
        FarEdge next = solve(edge);
        if (!(next.slew > 0.0) || !std::isfinite(next.slew)) throw Error(net + ": the far-end slew is not positive");
        if (!(next.split > 0.0 && next.split < 1.0)) throw Error(net + ": the far-end split lies outside 0 to 1");
        if (std::fabs(next.slew - edge.slew) <= limits.tolerance * next.slew &&
            std::fabs(next.split - edge.split) <= limits.tolerance * next.split) {
            settled.slew = next.slew;
            settled.split = next.split;
            return settled;
        }
        edge = next;
    }
    std::ostringstream text;
    text << net << ": the far-end slew and split did not settle to a relative " << limits.tolerance << " within "
         << limits.maxIterations << " iterations (last " << edge.slew * 1e12 << " ps, split " << edge.split << ")";
    throw Error(text.str());
}

}  // namespace dewl::timing
