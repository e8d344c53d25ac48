// Driver model tables
#include "model/driver.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "util/error.hpp"

namespace dewl::model {

namespace {

// Exact response of a first-order lag over one linear piece of its source
double advance(double v, double sourceStart, double slope, double tau, double dt) {
    double decay = std::exp(-dt / tau);
    double target = sourceStart + slope * dt - slope * tau;
    return target + (v - sourceStart + slope * tau) * decay;
}

}  // namespace

double sourceValue(const Source& source, double t) {
    if (source.t.empty()) return 0.0;
    if (t <= source.t.front()) return source.v.front();
    if (t >= source.t.back()) return source.v.back();
    size_t k = std::upper_bound(source.t.begin(), source.t.end(), t) - source.t.begin();
    double share = (t - source.t[k - 1]) / (source.t[k] - source.t[k - 1]);
    return source.v[k - 1] + share * (source.v[k] - source.v[k - 1]);
}

double lumpedResponse(const Source& source, double tau, double t) {
    if (source.t.empty() || t <= source.t.front()) return source.v.empty() ? 0.0 : source.v.front();
    double v = source.v.front();
    for (size_t k = 0; k + 1 < source.t.size(); ++k) {
        double dt = source.t[k + 1] - source.t[k];
        double slope = (source.v[k + 1] - source.v[k]) / dt;
        if (t <= source.t[k + 1]) return advance(v, source.v[k], slope, tau, t - source.t[k]);
        v = advance(v, source.v[k], slope, tau, dt);
    }
    return advance(v, source.v.back(), 0.0, tau, t - source.t.back());
}

double lumpedCrossing(const Source& source, double tau, double level) {
    if (source.t.empty()) throw Error("lumped response: empty source");
    double v = source.v.front();
    if (v >= level) return source.t.front();
    for (size_t k = 0; k + 1 <= source.t.size(); ++k) {
        bool last = k + 1 == source.t.size();
        double slope = last ? 0.0 : (source.v[k + 1] - source.v[k]) / (source.t[k + 1] - source.t[k]);
        double span = last ? 0.0 : source.t[k + 1] - source.t[k];
        double end = last ? source.v.back() : advance(v, source.v[k], slope, tau, span);

        // Settle toward the last value in closed form
        if (last) {
            if (end <= level) break;
            return source.t[k] + tau * std::log((end - v) / (end - level));
        }

        // Bisect within the piece that crosses
        if (end >= level) {
            double low = 0.0;
            double high = span;
            for (int i = 0; i < 200 && high - low > 1e-9 * span; ++i) {
                double mid = 0.5 * (low + high);
                if (advance(v, source.v[k], slope, tau, mid) >= level) high = mid;
                else low = mid;
            }
            return source.t[k] + 0.5 * (low + high);
        }
        v = end;
    }
    std::ostringstream text;
    text << "lumped response: never reaches " << level << " of the swing";
    throw Error(text.str());
}

const std::vector<double>& waveformLevels() {
    static const std::vector<double> levels = {0.01, 0.025, 0.05, 0.075, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45,
                                               0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.925, 0.95,
                                               0.975, 0.99};
    return levels;
}

void recoverWaveforms(DriverTable& table) {
    table.waveforms.assign(table.slews.size(), std::vector<Waveform>(table.loads.size()));
    for (size_t i = 0; i < table.slews.size(); ++i) {
        for (size_t j = 0; j < table.loads.size(); ++j) {
            Waveform& waveform = table.waveforms[i][j];
            waveform.levels = waveformLevels();
            double tau = table.resistance.at(i) * table.loads[j];
            for (double level : waveform.levels)
                waveform.times.push_back(lumpedCrossing(table.sources.at(i).at(j), tau, level));
        }
    }
}

double inputTail(double lower, double upper, double end) {
    if (!std::isfinite(lower) || !std::isfinite(upper) || !std::isfinite(end) || !(upper > lower) || !(end >= upper))
        throw Error("input tail: the crossings of the slew thresholds and of the tail level are out of order");
    return (end - upper) / (upper - lower);
}

double rampTail(double slewLower, double slewUpper) {
    if (!(slewLower > 0.0 && slewUpper > slewLower && slewUpper < tailLevel))
        throw Error("ramp tail: the slew thresholds must lie in order below the tail level");
    return (tailLevel - slewUpper) / (slewUpper - slewLower);
}

double lineRampResponse(double rampTime, double t) {
    if (!(rampTime > 0.0) || !std::isfinite(t)) throw Error("line ramp response: the ramp time must be positive");

    // Integral of the far-end step response 1 - sum 4/pi (-1)^k / (2k + 1) exp(-sigma_k t), sigma_k = ((2k+1) pi/2)^2
    auto integral = [](double time) {
        if (time <= 0.0) return 0.0;
        double sum = time;
        for (int k = 0; k < 400; ++k) {
            double sigma = std::pow((2 * k + 1) * M_PI / 2.0, 2);
            double residue = 4.0 / M_PI * (k % 2 ? -1.0 : 1.0) / (2 * k + 1);
            sum -= residue / sigma * -std::expm1(-sigma * time);
        }
        return sum;
    };
    return (integral(t) - integral(t - rampTime)) / rampTime;
}

void checkTable(const DriverTable& table, const std::string& what) {
    if (!(table.wireLimit >= 0.0)) throw Error(what + ": the wire limit must not be negative");
    auto ascending = [](const std::vector<double>& axis) {
        for (size_t k = 0; k < axis.size(); ++k)
            if (!std::isfinite(axis[k]) || (k > 0 && !(axis[k] > axis[k - 1]))) return false;
        return !axis.empty();
    };
    if (!ascending(table.slews)) throw Error(what + ": slew axis is empty or not ascending");
    if (!ascending(table.loads) || !(table.loads.front() > 0.0))
        throw Error(what + ": load axis is empty, not positive or not ascending");
    if (table.resistance.size() != table.slews.size()) throw Error(what + ": one R_T per slew is needed");
    for (double resistance : table.resistance)
        if (!(resistance > 0.0) || !std::isfinite(resistance)) throw Error(what + ": R_T must be positive");
    if (!(table.matchLevel > 0.0 && table.matchLevel < 1.0))
        throw Error(what + ": the Ceff match level must lie between 0 and 1");
    if (!table.wireResistances.empty()) {
        if (!(table.wireResistances.front() > 0.0))
            throw Error(what + ": wire resistance knots are not positive or not ascending");
        if (table.wireRatios.size() != table.wireResistances.size())
            throw Error(what + ": every wire knot needs its layer family's ohms per farad");
        for (size_t k = 0; k < table.wireRatios.size(); ++k) {
            if (!(table.wireRatios[k] > 0.0) || !std::isfinite(table.wireRatios[k]))
                throw Error(what + ": a layer family's ohms per farad must be positive");

            // Knots of one family rise strictly, and the whole list never falls
            for (size_t j = 0; j < k; ++j) {
                bool family = table.wireRatios[j] == table.wireRatios[k];
                if (!std::isfinite(table.wireResistances[k]) ||
                    !(family ? table.wireResistances[k] > table.wireResistances[j]
                             : table.wireResistances[k] >= table.wireResistances[j]))
                    throw Error(what + ": wire resistance knots are not positive or not ascending");
            }
        }
        if (table.resistanceScale.size() != table.slews.size() || table.matchLevels.size() != table.slews.size())
            throw Error(what + ": R_T and match levels along the wire need one row per slew");
        for (size_t i = 0; i < table.slews.size(); ++i) {
            if (table.resistanceScale[i].size() != table.wireResistances.size() ||
                table.matchLevels[i].size() != table.wireResistances.size())
                throw Error(what + ": R_T and match levels along the wire need one value per knot");
            for (double scale : table.resistanceScale[i])
                if (!(scale > 0.0) || !std::isfinite(scale)) throw Error(what + ": R_T along the wire must be positive");
            for (double level : table.matchLevels[i])
                if (!(level > 0.0 && level < 1.0))
                    throw Error(what + ": the Ceff match level must lie between 0 and 1");
        }
    } else if (!table.resistanceScale.empty() || !table.matchLevels.empty() || !table.wireRatios.empty()) {
        throw Error(what + ": R_T and match levels along the wire are given without wire knots");
    }
    if (table.shapes.size() != table.shapedWaveforms.size())
        throw Error(what + ": one grid of shaped-input waveforms per input shape is needed");
    auto spans = [](const std::vector<double>& axis, const std::vector<double>& full) {
        if (axis.size() < 2 || full.empty()) return false;
        for (size_t k = 1; k < axis.size(); ++k)
            if (!(axis[k] > axis[k - 1])) return false;
        double slack = 1e-9 * full.back();
        return std::fabs(axis.front() - full.front()) <= slack && std::fabs(axis.back() - full.back()) <= slack;
    };
    if (!table.shapes.empty()) {
        if (!spans(table.shapedSlews, table.slews) || !spans(table.shapedLoads, table.loads))
            throw Error(what + ": the shaped grid's axes must ascend and span the table's slews and loads");
    }
    for (size_t k = 0; k < table.shapes.size(); ++k) {
        double before = k ? table.shapes[k - 1] : table.rampTail;
        if (!(table.shapes[k] > before) || !std::isfinite(table.shapes[k]))
            throw Error(what + ": input shapes must lie past the ramp's tail ratio, ascending");
        if (table.shapedWaveforms[k].size() != table.shapedSlews.size())
            throw Error(what + ": shaped-input grid does not match its slew axis");
        for (const auto& row : table.shapedWaveforms[k]) {
            if (row.size() != table.shapedLoads.size())
                throw Error(what + ": shaped-input grid does not match its load axis");
            for (const Waveform& waveform : row) {
                if (waveform.levels.size() != waveformLevels().size() || waveform.times.size() != waveform.levels.size())
                    throw Error(what + ": a shaped-input waveform needs a time at every kept level");
                for (size_t j = 1; j < waveform.times.size(); ++j)
                    if (!(waveform.times[j] > waveform.times[j - 1]))
                        throw Error(what + ": shaped-input crossing times do not rise with the levels");
            }
        }
    }
    if (table.startShare != 0.0) {
        if (!(table.startShare > 0.0 && table.startShare < 0.5))
            throw Error(what + ": a start short of the rail must lie between 0 and half the swing");
        if (!spans(table.startSlews, table.slews) || !spans(table.startLoads, table.loads))
            throw Error(what + ": the start grid's axes must ascend and span the table's slews and loads");
        if (table.startReleases.size() != table.startSlews.size())
            throw Error(what + ": the start grid needs one release time per slew");
        for (double release : table.startReleases)
            if (!(release < 0.0) || !std::isfinite(release))
                throw Error(what + ": a start's release must come before the input's 50 % crossing");
        if (table.persistence.size() != table.startSlews.size())
            throw Error(what + ": the start grid does not match its slew axis");
        for (const auto& row : table.persistence) {
            if (row.size() != table.startLoads.size()) throw Error(what + ": the start grid does not match its load axis");
            for (const std::vector<double>& point : row) {
                if (point.size() != waveformLevels().size())
                    throw Error(what + ": a start needs the deficit left at every kept level");
                // What is left can never move the output by more than the whole swing
                for (double value : point)
                    if (!std::isfinite(value) || std::fabs(value * table.startShare) > 1.0)
                        throw Error(what + ": a start's deficit left moves the output by more than the swing");
            }
        }
    } else if (!table.startSlews.empty() || !table.startLoads.empty() || !table.persistence.empty() ||
               !table.startReleases.empty()) {
        throw Error(what + ": a start grid is given without its share of the swing");
    }
    if (table.sources.size() != table.slews.size()) throw Error(what + ": source grid does not match the slew axis");
    for (const auto& row : table.sources) {
        if (row.size() != table.loads.size()) throw Error(what + ": source grid does not match the load axis");
        for (const Source& source : row) {
            if (source.t.size() < 2 || source.t.size() != source.v.size())
                throw Error(what + ": a source needs matching times and values");
            for (size_t k = 1; k < source.t.size(); ++k)
                if (!(source.t[k] > source.t[k - 1]) || !std::isfinite(source.v[k]))
                    throw Error(what + ": source times must rise");
        }
    }
    if (!table.waveforms.empty()) {
        if (table.waveforms.size() != table.slews.size())
            throw Error(what + ": waveform grid does not match the slews");
        for (const auto& row : table.waveforms)
            if (row.size() != table.loads.size()) throw Error(what + ": waveform grid does not match the loads");
    }
}

}  // namespace dewl::model
