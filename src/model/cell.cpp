// Cell models
#include "model/cell.hpp"

#include <cmath>

#include "util/error.hpp"

namespace dewl::model {

namespace {

bool rising(const std::vector<double>& axis) {
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) return false;
    return axis.empty() || axis.front() > 0.0;
}

bool risingFromZero(const std::vector<double>& axis) {
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) return false;
    return axis.empty() || (axis.front() >= 0.0 && std::isfinite(axis.back()));
}

void checkGrid(const Grid& grid, size_t rows, size_t columns, const std::string& what) {
    if (grid.size() != rows)
        throw Error(what + ": receiver capacitance has " + std::to_string(grid.size()) + " rows for " +
                    std::to_string(rows) + " slews");
    for (const auto& row : grid) {
        if (row.size() != columns)
            throw Error(what + ": a receiver capacitance row has " + std::to_string(row.size()) + " values for " +
                        std::to_string(columns) + " output loads");
        for (double value : row)
            if (!(value > 0.0) || !std::isfinite(value))
                throw Error(what + ": receiver capacitance values must be positive");
    }
}

}  // namespace

double inputSplit(double lower, double middle, double upper) {
    if (!std::isfinite(lower) || !(middle > lower) || !(upper > middle) || !std::isfinite(upper))
        throw Error("input split: the edge's crossings of its slew and delay thresholds are out of order");
    return (upper - middle) / (upper - lower);
}

void checkReceiver(const ReceiverTable& table, const std::string& what) {
    if (table.slews.size() < 2 || table.loads.size() < 2)
        throw Error(what + ": receiver capacitance needs two or more slews and two or more output loads");
    if (!rising(table.slews)) throw Error(what + ": receiver capacitance slews must be positive and rising");
    if (!risingFromZero(table.loads))
        throw Error(what + ": receiver capacitance output loads must rise from a load that is not negative");
    checkGrid(table.first, table.slews.size(), table.loads.size(), what);
    checkGrid(table.second, table.slews.size(), table.loads.size(), what);
    if (!(table.rampSplit > 0.0 && table.rampSplit < 1.0))
        throw Error(what + ": the ramp's split must lie between 0 and 1");
    if (table.shapeSplit == 0.0) {
        if (!table.shapedSlews.empty() || !table.shapedLoads.empty() || !table.shapedFirst.empty() ||
            !table.shapedSecond.empty())
            throw Error(what + ": a shaped receiver table needs its split");
        return;
    }
    if (!(table.shapeSplit > table.rampSplit && table.shapeSplit < 1.0))
        throw Error(what + ": the shaped input's split must lie past the ramp's and below 1");
    if (table.shapedSlews.size() < 2 || table.shapedLoads.size() < 2 || !rising(table.shapedSlews) ||
        !risingFromZero(table.shapedLoads))
        throw Error(what + ": the shaped receiver capacitance needs two or more rising slews and output loads");
    if (table.shapedSlews.front() != table.slews.front() || table.shapedSlews.back() != table.slews.back() ||
        table.shapedLoads.front() != table.loads.front() || table.shapedLoads.back() != table.loads.back())
        throw Error(what + ": the shaped receiver capacitance axes must span the ramp's");
    checkGrid(table.shapedFirst, table.shapedSlews.size(), table.shapedLoads.size(), what + " (shaped)");
    checkGrid(table.shapedSecond, table.shapedSlews.size(), table.shapedLoads.size(), what + " (shaped)");
}

}  // namespace dewl::model
