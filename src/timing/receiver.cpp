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

ReceiverValue bilinear(const ReceiverTable& table, double slew, double load) {
    size_t i = intervalOf(table.slews, slew);
    size_t j = intervalOf(table.loads, load);
    double u = std::clamp((slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i]), 0.0, 1.0);
    double v = std::clamp((load - table.loads[j]) / (table.loads[j + 1] - table.loads[j]), 0.0, 1.0);
    auto blend = [&](const model::Grid& grid) {
        return (1 - u) * (1 - v) * grid[i][j] + (1 - u) * v * grid[i][j + 1] + u * (1 - v) * grid[i + 1][j] +
               u * v * grid[i + 1][j + 1];
    };
    return {blend(table.first), blend(table.second)};
}

}  // namespace

ReceiverValue receiverAt(const ReceiverTable& table, double slew, double load, const std::string& what) {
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
    return bilinear(table, slew, load);
}

ReceiverValue receiverClamped(const ReceiverTable& table, double slew, double load, const std::string& what) {
    checkReceiver(table, what);
    if (!std::isfinite(slew) || !std::isfinite(load)) throw Error(what + ": receiver lookup of a value that is not finite");
    return bilinear(table, std::clamp(slew, table.slews.front(), table.slews.back()),
                    std::clamp(load, table.loads.front(), table.loads.back()));
}

SettledSlew settleSlew(const std::function<double(double)>& solve, double start, const ReceiverLimits& limits,
                       const std::string& net) {
    if (!(start > 0.0)) throw Error(net + ": the receiver iteration needs a positive starting slew");
    SettledSlew settled;
    double slew = start;
    while (settled.iterations < limits.maxIterations) {
        ++settled.iterations;
        double next = solve(slew);
        if (!(next > 0.0) || !std::isfinite(next)) throw Error(net + ": the far-end slew is not positive");
        if (std::fabs(next - slew) <= limits.tolerance * next) {
            settled.slew = next;
            return settled;
        }
        slew = next;
    }
    std::ostringstream text;
    text << net << ": the far-end slew did not settle to a relative " << limits.tolerance << " within "
         << limits.maxIterations << " iterations (last " << slew * 1e12 << " ps)";
    throw Error(text.str());
}

}  // namespace dewl::timing
