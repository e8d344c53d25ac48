// Driver model
#include "timing/driver_model.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "util/error.hpp"

namespace dewl::timing {

namespace {

std::string format(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

// Slope of the quadratic through three points, taken at the middle one
double middleSlope(double t0, double v0, double t1, double v1, double t2, double v2) {
    double h1 = t1 - t0;
    double h2 = t2 - t1;
    return -v0 * h2 / (h1 * (h1 + h2)) + v1 * (h2 - h1) / (h1 * h2) + v2 * h1 / (h2 * (h1 + h2));
}

// Slope of the quadratic through three points, taken at the first one
double endSlope(double t0, double v0, double t1, double v1, double t2, double v2) {
    double h1 = t1 - t0;
    double h2 = t2 - t1;
    return -v0 * (2 * h1 + h2) / (h1 * (h1 + h2)) + v1 * (h1 + h2) / (h1 * h2) - v2 * h1 / (h2 * (h1 + h2));
}

void addPoint(Source& source, double t, double v) {
    if (!source.t.empty() && t <= source.t.back()) return;
    source.t.push_back(t);
    source.v.push_back(v);
}

}  // namespace

Source buildSource(const Waveform& waveform, double driverResistance, double load, const std::string& what) {
    const auto& level = waveform.levels;
    const auto& time = waveform.times;
    size_t n = level.size();
    if (n < 3 || time.size() != n) throw Error(what + ": a waveform needs at least three levels and one time each");
    for (size_t k = 0; k < n; ++k) {
        if (!std::isfinite(time[k]) || !(level[k] > 0.0 && level[k] < 1.0))
            throw Error(what + ": level " + format(level[k]) + " or its time is out of range");
        if (k > 0 && !(time[k] > time[k - 1] && level[k] > level[k - 1]))
            throw Error(what + ": crossing times do not rise with the levels at level " + format(level[k]));
    }
    if (!(driverResistance > 0.0) || !(load > 0.0)) throw Error(what + ": R_T and the load must be positive");
    double tau = driverResistance * load;

    // Slope of the waveform at every crossing
    std::vector<double> slope(n);
    slope[0] = endSlope(time[0], level[0], time[1], level[1], time[2], level[2]);
    for (size_t k = 1; k + 1 < n; ++k)
        slope[k] = middleSlope(time[k - 1], level[k - 1], time[k], level[k], time[k + 1], level[k + 1]);
    // Take the last slope from an exponential approach to the rail through the last two crossings, because a
    // quadratic there gives about half a settling output's slope and so a tail twice as slow
    double approach = std::log((1.0 - level[n - 2]) / (1.0 - level[n - 1])) / (time[n - 1] - time[n - 2]);
    slope[n - 1] = (1.0 - level[n - 1]) * approach;
    for (size_t k = 0; k < n; ++k) {
        if (!(slope[k] > 0.0)) {
            slope[k] = k + 1 < n ? (level[k + 1] - level[k]) / (time[k + 1] - time[k])
                                 : (level[k] - level[k - 1]) / (time[k] - time[k - 1]);
        }
    }

    // Keep the cubic between crossings monotone (Fritsch and Carlson)
    for (size_t k = 0; k + 1 < n; ++k) {
        double secant = (level[k + 1] - level[k]) / (time[k + 1] - time[k]);
        double alpha = slope[k] / secant, beta = slope[k + 1] / secant;
        double size = alpha * alpha + beta * beta;
        if (size > 9.0) {
            double scale = 3.0 / std::sqrt(size);
            slope[k] = scale * alpha * secant;
            slope[k + 1] = scale * beta * secant;
        }
    }

    // Lead-in from rest, taking the waveform's start as quadratic in time
    Source source;
    double start = time[0] - 2.0 * level[0] / slope[0];
    double middle = 0.5 * (start + time[0]);
    addPoint(source, start, 0.0);
    addPoint(source, middle, 0.25 * level[0] + 0.5 * tau * slope[0]);

    // v + R_T C dv/dt at the crossings and at quarter points of the cubic between them
    for (size_t k = 0; k < n; ++k) {
        addPoint(source, time[k], level[k] + tau * slope[k]);
        if (k + 1 == n) break;
        double h = time[k + 1] - time[k];
        for (double u : {0.25, 0.5, 0.75}) {
            double value = (2 * u * u * u - 3 * u * u + 1) * level[k] + (u * u * u - 2 * u * u + u) * h * slope[k] +
                           (-2 * u * u * u + 3 * u * u) * level[k + 1] + (u * u * u - u * u) * h * slope[k + 1];
            double rate = ((6 * u * u - 6 * u) * level[k] + (3 * u * u - 4 * u + 1) * h * slope[k] +
                           (-6 * u * u + 6 * u) * level[k + 1] + (3 * u * u - 2 * u) * h * slope[k + 1]) /
                          h;
            addPoint(source, time[k] + u * h, value + tau * rate);
        }
    }

    // Settling tail, taking the approach to the rail as exponential
    double remainder = 1.0 - level[n - 1];
    double tailTau = remainder / slope[n - 1];
    for (double multiple : {0.5, 1.0, 2.0, 3.0, 5.0})
        addPoint(source, time[n - 1] + multiple * tailTau,
                 1.0 + (tau / tailTau - 1.0) * remainder * std::exp(-multiple));
    addPoint(source, time[n - 1] + 8.0 * tailTau, 1.0);
    return source;
}

AxisPoint locate(const std::vector<double>& axis, double value, const std::string& what) {
    if (axis.empty()) throw Error(what + ": empty axis");
    double span = axis.back() - axis.front();
    double slack = 1e-9 * std::max(std::fabs(axis.back()), span);
    if (!std::isfinite(value) || value < axis.front() - slack || value > axis.back() + slack)
        throw Error(what + ": " + format(value) + " lies off the axis " + format(axis.front()) + " to " +
                    format(axis.back()));
    AxisPoint point;
    if (axis.size() == 1) return point;
    size_t k = std::upper_bound(axis.begin(), axis.end(), value) - axis.begin();
    point.index = std::min(std::max<size_t>(k, 1), axis.size() - 1) - 1;
    double low = axis[point.index];
    double high = axis[point.index + 1];
    point.weight = std::clamp((value - low) / (high - low), 0.0, 1.0);
    return point;
}

namespace {

// Crossing times of a grid of waveforms at one slew and load, bilinear between its four points around
Waveform gridWaveform(const std::vector<std::vector<Waveform>>& grid, const std::vector<double>& slews,
                      const std::vector<double>& loads, double slew, double load, const std::string& name) {
    AxisPoint across = locate(slews, slew, name + " input slew (s)");
    AxisPoint down = locate(loads, load, name + " load (F)");
    if (grid.size() != slews.size()) throw Error(name + ": the table has no lumped waveforms");
    Waveform result;
    for (int i = 0; i < 2; ++i) {
        double slewWeight = i ? across.weight : 1.0 - across.weight;
        if (slewWeight == 0.0) continue;
        for (int j = 0; j < 2; ++j) {
            double loadWeight = j ? down.weight : 1.0 - down.weight;
            if (loadWeight == 0.0) continue;
            const Waveform& corner = grid.at(across.index + i).at(down.index + j);
            if (result.levels.empty()) {
                result.levels = corner.levels;
                result.times.assign(corner.times.size(), 0.0);
            }
            if (corner.levels.size() != result.levels.size())
                throw Error(name + ": lumped waveforms differ in their levels");
            for (size_t k = 0; k < corner.times.size(); ++k)
                result.times[k] += slewWeight * loadWeight * corner.times[k];
        }
    }
    return result;
}

}  // namespace

Waveform interpolateWaveform(const DriverTable& table, double slew, double load, double tail) {
    std::string name = table.cell + " " + table.relatedPin;
    Waveform ramp = gridWaveform(table.waveforms, table.slews, table.loads, slew, load, name);

    // Place the input's tail between the ramp (shape 0) and the shaped grids, held inside that axis
    if (!std::isfinite(tail)) throw Error(name + ": the input tail ratio is not a number");
    if (!(tail > table.rampTail)) return ramp;
    if (table.shapes.empty())
        throw Error(name + ": an input tail ratio of " + format(tail) +
                    " needs shaped-input waveforms, and the arc has none; characterise it again");
    std::vector<double> tails{table.rampTail};
    tails.insert(tails.end(), table.shapes.begin(), table.shapes.end());
    AxisPoint shape = locate(tails, std::min(tail, tails.back()), name + " input tail ratio");
    auto at = [&](size_t index) {
        if (index == 0) return ramp;
        return gridWaveform(table.shapedWaveforms.at(index - 1), table.shapedSlews, table.shapedLoads, slew, load,
                            name + " shaped input");
    };
    if (shape.weight == 0.0) return at(shape.index);
    Waveform low = at(shape.index);
    Waveform high = at(shape.index + 1);
    if (low.times.size() != high.times.size()) throw Error(name + ": lumped waveforms differ in their levels");
    for (size_t k = 0; k < low.times.size(); ++k)
        low.times[k] = (1.0 - shape.weight) * low.times[k] + shape.weight * high.times[k];
    return low;
}

Waveform switchedWaveform(const DriverTable& table, double slew, double leadLoad, double load, double level,
                          double tail) {
    std::string name = table.cell + " " + table.relatedPin;
    if (!(load > 0.0) || !std::isfinite(load)) throw Error(name + ": the switched load must be positive");
    Waveform lead = interpolateWaveform(table, slew, leadLoad, tail);
    size_t n = lead.levels.size();
    size_t start = 0;
    while (start < n && lead.levels[start] < level - 1e-12) ++start;
    if (n < 3 || start + 1 >= n) throw Error(name + ": no kept level past " + format(level) + " to switch the load at");

    // Start time and mean current of every grid load over every step between kept levels
    size_t loads = table.loads.size();
    std::vector<std::vector<double>> times(n - 1, std::vector<double>(loads));
    std::vector<std::vector<double>> currents(n - 1, std::vector<double>(loads));
    for (size_t j = 0; j < loads; ++j) {
        Waveform grid = interpolateWaveform(table, slew, table.loads[j], tail);
        if (grid.levels != lead.levels) throw Error(name + ": lumped waveforms differ in their levels");
        for (size_t k = 0; k + 1 < n; ++k) {
            double span = grid.times[k + 1] - grid.times[k];
            if (!(span > 0.0)) throw Error(name + ": crossing times do not rise with the levels");
            times[k][j] = grid.times[k];
            currents[k][j] = table.loads[j] * (grid.levels[k + 1] - grid.levels[k]) / span;
        }
    }

    // Current of one step begun at a given time, linear between grid loads and held past either end
    auto current = [&](size_t k, double t) {
        const std::vector<double>& at = times[k];
        if (loads == 1 || t <= at.front()) return currents[k].front();
        if (t >= at.back()) return currents[k].back();
        size_t j = 0;
        while (j + 2 < loads && t > at[j + 1]) ++j;
        double span = at[j + 1] - at[j];
        if (!(span > 0.0)) throw Error(name + ": crossing times do not rise with the load");
        double weight = (t - at[j]) / span;
        return (1.0 - weight) * currents[k][j] + weight * currents[k][j + 1];
    };

    // Step level by level with dt = C dv / I, which gives back a grid load's own waveform exactly
    Waveform result = lead;
    for (size_t k = start; k + 1 < n; ++k) {
        double step = load * (result.levels[k + 1] - result.levels[k]) / current(k, result.times[k]);
        if (!(step > 0.0) || !std::isfinite(step))
            throw Error(name + ": the switched waveform does not rise at level " + format(result.levels[k + 1]));
        result.times[k + 1] = result.times[k] + step;
    }
    return result;
}

Source interpolateSource(const DriverTable& table, double slew, double load) {
    return interpolateSource(table, slew, load, interpolateResistance(table, slew));
}

Source interpolateSource(const DriverTable& table, double slew, double load, double driverResistance, double tail) {
    return buildSource(interpolateWaveform(table, slew, load, tail), driverResistance, load,
                       table.cell + " " + table.relatedPin);
}

double interpolateResistance(const DriverTable& table, double slew) {
    AxisPoint across = locate(table.slews, slew, table.cell + " " + table.relatedPin + " input slew (s)");
    if (table.slews.size() == 1) return table.resistance.front();
    return (1.0 - across.weight) * table.resistance[across.index] + across.weight * table.resistance[across.index + 1];
}

std::vector<std::vector<size_t>> layerFamilies(const std::vector<double>& resistances,
                                               const std::vector<double>& capacitances) {
    if (resistances.size() != capacitances.size())
        throw Error("layer families: one capacitance per wire resistance is needed");
    std::vector<double> ratios;
    for (size_t k = 0; k < resistances.size(); ++k) {
        if (!(resistances[k] > 0.0) || !(capacitances[k] > 0.0) || !std::isfinite(resistances[k] / capacitances[k]))
            throw Error("layer families: a wire needs a positive resistance and capacitance");
        ratios.push_back(resistances[k] / capacitances[k]);
    }
    std::vector<size_t> order(ratios.size());
    for (size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return ratios[a] < ratios[b]; });
    std::vector<std::vector<size_t>> families;
    for (size_t k : order) {
        if (families.empty() || ratios[k] > 1.25 * ratios[families.back().front()]) families.emplace_back();
        families.back().push_back(k);
    }
    return families;
}

namespace {

// Value of one slew's row for a wire, along its layer family's knots and then across families
double alongWire(const DriverTable& table, const std::vector<double>& row, double wireResistance,
                 double wireCapacitance) {
    if (!(wireResistance > 0.0) || !(wireCapacitance > 0.0))
        throw Error(table.cell + " " + table.relatedPin + ": R_T along the wire needs a positive resistance and "
                    "capacitance");

    // Gather the knots of each family, in ascending resistance
    std::vector<double> ratios;
    std::vector<std::vector<size_t>> families;
    for (size_t k = 0; k < table.wireRatios.size(); ++k) {
        size_t f = 0;
        while (f < ratios.size() && ratios[f] != table.wireRatios[k]) ++f;
        if (f == ratios.size()) {
            ratios.push_back(table.wireRatios[k]);
            families.emplace_back();
        }
        families[f].push_back(k);
    }

    // Interpolate within one family in the log of the wire resistance
    auto inFamily = [&](const std::vector<size_t>& knots) {
        const std::vector<double>& at = table.wireResistances;
        if (wireResistance <= at[knots.front()]) return row[knots.front()];
        if (wireResistance >= at[knots.back()]) return row[knots.back()];
        size_t k = 1;
        while (at[knots[k]] < wireResistance) ++k;
        double share = std::log(wireResistance / at[knots[k - 1]]) / std::log(at[knots[k]] / at[knots[k - 1]]);
        return row[knots[k - 1]] + share * (row[knots[k]] - row[knots[k - 1]]);
    };

    // Interpolate between the two families either side of the wire's own ohms per farad
    std::vector<size_t> order(ratios.size());
    for (size_t f = 0; f < order.size(); ++f) order[f] = f;
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return ratios[a] < ratios[b]; });
    double ratio = wireResistance / wireCapacitance;
    if (ratio <= ratios[order.front()]) return inFamily(families[order.front()]);
    if (ratio >= ratios[order.back()]) return inFamily(families[order.back()]);
    size_t f = 1;
    while (ratios[order[f]] < ratio) ++f;
    double low = ratios[order[f - 1]], high = ratios[order[f]];
    double share = std::log(ratio / low) / std::log(high / low);
    double below = inFamily(families[order[f - 1]]);
    return below + share * (inFamily(families[order[f]]) - below);
}

}  // namespace

double driveResistance(const DriverTable& table, double slew, double wireResistance, double wireCapacitance) {
    if (table.wireResistances.empty()) return interpolateResistance(table, slew);
    AxisPoint across = locate(table.slews, slew, table.cell + " " + table.relatedPin + " input slew (s)");
    auto at = [&](size_t i) {
        return table.resistance[i] *
               alongWire(table, table.resistanceScale.at(i), wireResistance, wireCapacitance);
    };
    if (table.slews.size() == 1) return at(0);
    return (1.0 - across.weight) * at(across.index) + across.weight * at(across.index + 1);
}

double driveMatchLevel(const DriverTable& table, double slew, double wireResistance, double wireCapacitance) {
    if (table.wireResistances.empty()) return table.matchLevel;
    AxisPoint across = locate(table.slews, slew, table.cell + " " + table.relatedPin + " input slew (s)");
    auto at = [&](size_t i) { return alongWire(table, table.matchLevels.at(i), wireResistance, wireCapacitance); };
    if (table.slews.size() == 1) return at(0);
    return (1.0 - across.weight) * at(across.index) + across.weight * at(across.index + 1);
}

}  // namespace dewl::timing
