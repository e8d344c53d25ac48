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

}  // namespace

void checkReceiver(const ReceiverTable& table, const std::string& what) {
    if (table.slews.size() < 2 || table.loads.size() < 2)
        throw Error(what + ": receiver capacitance needs two or more slews and two or more output loads");
    if (!rising(table.slews)) throw Error(what + ": receiver capacitance slews must be positive and rising");
    if (!rising(table.loads)) throw Error(what + ": receiver capacitance output loads must be positive and rising");
    for (const auto* grid : {&table.first, &table.second}) {
        if (grid->size() != table.slews.size())
            throw Error(what + ": receiver capacitance has " + std::to_string(grid->size()) + " rows for " +
                        std::to_string(table.slews.size()) + " slews");
        for (const auto& row : *grid) {
            if (row.size() != table.loads.size())
                throw Error(what + ": a receiver capacitance row has " + std::to_string(row.size()) + " values for " +
                            std::to_string(table.loads.size()) + " output loads");
            for (double value : row)
                if (!(value > 0.0) || !std::isfinite(value))
                    throw Error(what + ": receiver capacitance values must be positive");
        }
    }
}

}  // namespace dewl::model
