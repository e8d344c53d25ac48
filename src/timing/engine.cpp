// Effective-capacitance net timing
#include "timing/engine.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <memory>
#include <sstream>

#include "util/error.hpp"
#include "util/units.hpp"

namespace dewl::timing {

namespace {

// Source on the line's time scale (units of RC), starting at zero
Source normalise(const Source& source, double timeUnit) {
    Source result;
    double origin = source.t.front();
    for (size_t k = 0; k < source.t.size(); ++k) {
        result.t.push_back((source.t[k] - origin) / timeUnit);
        result.v.push_back(source.v[k]);
    }
    return result;
}

// First crossing of each rising level by a line response, on the normalised time scale
std::vector<double> lineCrossings(const line::Line& line, line::Quantity quantity, const Source& source,
                                  const std::vector<double>& levels, const std::string& net) {
    SourceResponse value(line, quantity, source);

    // Bracket with the source's own breakpoints, then a widening tail past its end
    std::vector<double> probes;
    size_t stride = std::max<size_t>(1, source.t.size() / 48);
    for (size_t k = 0; k < source.t.size(); k += stride) probes.push_back(source.t[k]);
    double elmore = line::elmore(line.rt(), line.ct());
    for (double multiple : {0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0})
        probes.push_back(source.t.back() + multiple * elmore);

    // Probe values, taken as they are needed
    std::vector<double> probeValues;
    auto probeValue = [&](size_t k) {
        while (probeValues.size() <= k) probeValues.push_back(value(probes[probeValues.size()]));
        return probeValues[k];
    };

    std::vector<double> result;
    double earliest = probes.front();
    for (double level : levels) {
        size_t k = 0;
        while (probeValue(k) < level) {
            if (++k >= probes.size())
                throw Error(net + ": the line response never reaches " + std::to_string(level) + " of the swing");
        }
        if (k == 0) {
            result.push_back(probes.front());
            continue;
        }

        // Refine by regula falsi with the Illinois correction
        double a = std::max(probes[k - 1], earliest);
        double b = probes[k];
        double fa = value(a) - level;
        double fb = probeValue(k) - level;
        int side = 0;
        for (int iteration = 0; iteration < 200 && fa < 0.0 && b - a > 1e-10 * std::max(1.0, std::fabs(b));
             ++iteration) {
            double c = (a * fb - b * fa) / (fb - fa);
            if (!(c > a && c < b)) c = 0.5 * (a + b);
            double fc = value(c) - level;
            if (fc >= 0.0) {
                b = c;
                fb = fc;
                if (side == 1) fa *= 0.5;
                side = 1;
            } else {
                a = c;
                fa = fc;
                if (side == -1) fb *= 0.5;
                side = -1;
            }
        }
        double crossing = fa >= 0.0 ? a : std::clamp((a * fb - b * fa) / (fb - fa), a, b);
        result.push_back(crossing);
        earliest = a;
    }
    return result;
}

}  // namespace

std::shared_ptr<const line::Line> solvedLine(double rt, double ct) {
    thread_local std::vector<std::shared_ptr<const line::Line>> recent;
    for (const auto& line : recent)
        if (line->rt() == rt && line->ct() == ct) return line;
    auto line = std::make_shared<const line::Line>(rt, ct);
    if (recent.size() >= 8) recent.erase(recent.begin());
    recent.push_back(line);
    return line;
}

double sourceResponse(const line::Line& line, line::Quantity quantity, const Source& source, double t) {
    if (source.t.empty()) return 0.0;
    if (t <= source.t.front()) return source.v.front() * line.finalValue(quantity);

    // Slope changes at the breakpoints already passed, newest last
    size_t passed = std::upper_bound(source.t.begin(), source.t.end(), t) - source.t.begin();
    std::vector<double> change(passed), age(passed);
    double before = 0.0;
    for (size_t j = 0; j < passed; ++j) {
        double slope = 0.0;
        if (j + 1 < source.t.size()) slope = (source.v[j + 1] - source.v[j]) / (source.t[j + 1] - source.t[j]);
        change[j] = slope - before;
        before = slope;
        age[j] = t - source.t[j];
    }

    // Ramp responses summed pole by pole; a term whose exponent passes 40 has settled and is taken from the
    // running sum, so each pole only visits the breakpoints it still sees
    const double final = line.finalValue(quantity);
    double value = source.v.front() * final;
    for (size_t j = 0; j < passed; ++j) value += final * change[j] * age[j];
    const std::vector<double>& sigmas = line.sigmas();
    const std::vector<double>& residues = line.residues(quantity);
    size_t first = 0;
    double settledPart = 0.0;
    for (size_t k = 0; k < sigmas.size(); ++k) {
        double limit = 40.0 / sigmas[k];
        while (first < passed && age[first] >= limit) settledPart += change[first++];
        double sum = -settledPart;
        for (size_t j = first; j < passed; ++j) sum += change[j] * std::expm1(-sigmas[k] * age[j]);
        value -= residues[k] / sigmas[k] * sum;
    }
    return value;
}

SourceResponse::SourceResponse(const line::Line& line, line::Quantity quantity, const Source& source)
    : source_(source), sigmas_(line.sigmas()), residues_(line.residues(quantity)), final_(line.finalValue(quantity)) {
    size_t count = source.t.size();
    double before = 0.0;
    for (size_t j = 0; j < count; ++j) {
        double slope = j + 1 < count ? (source.v[j + 1] - source.v[j]) / (source.t[j + 1] - source.t[j]) : 0.0;
        change_.push_back(slope - before);
        before = slope;
    }

    // Carry each pole's sum of slope changes times expm1(-sigma age) from one breakpoint to the next, with expm1
    // over each step so that nothing cancels. Past an exponent of 40 a term has settled, as in sourceResponse, and
    // since the sigmas rise so has every later pole's.
    // Keep each breakpoint's live poles alone: a settled pole's sum is minus the changes before the breakpoint
    size_t poles = sigmas_.size();
    rowStart_.assign(count + 1, 0);
    earlier_.assign(count, 0.0);
    for (size_t j = 1; j < count; ++j) {
        earlier_[j] = earlier_[j - 1] + change_[j - 1];
        double step = source.t[j] - source.t[j - 1];
        size_t k = 0;
        for (; k < poles && sigmas_[k] * step < 40.0; ++k) {
            double fall = std::expm1(-sigmas_[k] * step);
            decayed_.push_back((1.0 + fall) * decayed(j - 1, k) + fall * earlier_[j]);
        }
        rowStart_[j + 1] = decayed_.size();
    }
    settledWeight_.assign(poles + 1, 0.0);
    for (size_t k = poles; k-- > 0;) settledWeight_[k] = settledWeight_[k + 1] + residues_[k] / sigmas_[k];
    summedChange_.assign(count, 0.0);
    for (size_t j = 0; j < count; ++j) summedChange_[j] = (j ? summedChange_[j - 1] : 0.0) + change_[j];
    atBreakpoint_.assign(count, std::numeric_limits<double>::quiet_NaN());
}

double SourceResponse::operator()(double t) const {
    if (source_.t.empty()) return 0.0;
    if (t <= source_.t.front()) return source_.v.front() * final_;
    size_t passed = std::upper_bound(source_.t.begin(), source_.t.end(), t) - source_.t.begin();

    // The ramps at their final value sum to the source itself, less each pole's decaying part
    double value = final_ * model::sourceValue(source_, t);
    double changes = summedChange_[passed - 1];
    double age = t - source_.t[passed - 1];
    size_t poles = sigmas_.size();
    size_t last = passed - 1;

    // Sum the poles' parts at a breakpoint itself once, since the probes of a crossing search fall there
    if (age == 0.0) {
        double& part = atBreakpoint_[last];
        if (std::isnan(part)) {
            size_t live = rowStart_[last + 1] - rowStart_[last];
            part = -earlier_[last] * settledWeight_[live];
            for (size_t k = 0; k < live; ++k) part += residues_[k] / sigmas_[k] * decayed_[rowStart_[last] + k];
        }
        return value - part;
    }
    size_t k = 0;
    for (; k < poles && sigmas_[k] * age < 40.0; ++k) {
        double fall = std::expm1(-sigmas_[k] * age);
        value -= residues_[k] / sigmas_[k] * ((1.0 + fall) * decayed(last, k) + fall * changes);
    }

    // Settled poles take their whole share
    value += changes * settledWeight_[k];
    return value;
}

EdgeResult driveLine(double driverResistance, const Source& source, const Wire& wire, const Thresholds& thresholds) {
    if (!(wire.resistance > 0.0) || !(wire.capacitance > 0.0) || wire.load < 0.0)
        throw Error("net: the wire needs positive R and C and a load that is not negative");
    auto line = solvedLine(driverResistance / wire.resistance, wire.load / wire.capacitance);
    return driveLine(*line, driverResistance, source, wire, thresholds);
}

EdgeResult driveLine(const line::Line& line, double driverResistance, const Source& source, const Wire& wire,
                     const Thresholds& thresholds) {
    double timeUnit = wire.resistance * wire.capacitance;
    Source scaled = normalise(source, timeUnit);
    double origin = source.t.front();

    EdgeResult edge;
    edge.driverResistance = driverResistance;
    edge.loadCapacitance = wire.load;
    std::vector<double> near = lineCrossings(line, line::Quantity::NearVoltage, scaled, {thresholds.delay}, "net");
    std::vector<double> far =
        lineCrossings(line, line::Quantity::FarVoltage, scaled,
                      {thresholds.slewLower, thresholds.delay, thresholds.slewUpper, std::max(model::tailLevel, thresholds.slewUpper)},
                      "net");
    edge.cellDelay = origin + near[0] * timeUnit;
    edge.delay = origin + far[1] * timeUnit;
    edge.wireDelay = edge.delay - edge.cellDelay;
    edge.slew = (far[2] - far[0]) * timeUnit;
    edge.farEndTail = origin + far[3] * timeUnit;
    return edge;
}

void describeLine(EdgeResult& edge, const Wire& wire) {
    double timeUnit = wire.resistance * wire.capacitance;
    double rt = edge.driverResistance / wire.resistance;
    double ct = wire.load / wire.capacitance;
    edge.t09Exact = line::t09Exact(rt, ct) * timeUnit;
    edge.t09Formula = line::t09Formula(rt, ct) * timeUnit;
    edge.elmore = line::elmore(rt, ct) * timeUnit;
}

EdgeResult timeEdge(const DriverTable& table, double inputSlew, const Wire& wire, const Thresholds& thresholds,
                    const CeffLimits& limits, const std::string& net, double inputTail) {
    if (!(wire.resistance > 0.0) || !(wire.capacitance > 0.0) || wire.load < 0.0)
        throw Error(net + ": the wire needs positive R and C and a load that is not negative");
    double total = wire.capacitance + wire.load;
    double lowest = table.loads.front();
    double highest = table.loads.back();
    if (inputSlew < table.slews.front() * (1 - 1e-9) || inputSlew > table.slews.back() * (1 + 1e-9)) {
        std::ostringstream text;
        text << net << ": input slew " << inputSlew * 1e12 << " ps lies off " << table.cell << " " << table.relatedPin
             << "'s slew axis " << table.slews.front() * 1e12 << " to " << table.slews.back() * 1e12 << " ps";
        throw Error(text.str());
    }
    if (limits.holdTotal && total > highest * (1 + 1e-9))
        throw Error(net + ": total capacitance " + femto(total) + " lies past " + table.cell +
                    "'s characterised load limit " + femto(highest));

    // Refuse a wire more resistive than the longest fit net, because R_T is never extrapolated along the wire
    if (table.wireLimit > 0.0 && wire.resistance > table.wireLimit * (1 + 1e-9)) {
        std::ostringstream text;
        text << net << ": wire resistance " << wire.resistance << " ohm lies past " << table.cell << " "
             << table.relatedPin << "'s most resistive fit net (" << table.wireLimit << " ohm)";
        throw Error(text.str());
    }

    double resistance = driveResistance(table, inputSlew, wire.resistance, wire.capacitance);
    double timeUnit = wire.resistance * wire.capacitance;
    auto solved = solvedLine(resistance / wire.resistance, wire.load / wire.capacitance);
    const line::Line& line = *solved;

    // Charge into the line up to the model's match level at a trial Ceff, as a capacitance
    double matchLevel = driveMatchLevel(table, inputSlew, wire.resistance, wire.capacitance);
    auto matched = [&](double trial) {
        if (trial < lowest || trial > highest * (1 + 1e-9))
            throw Error(net + ": Ceff " + femto(trial) + " lies off " + table.cell + "'s load axis " + femto(lowest) +
                        " to " + femto(highest));
        Source source = interpolateSource(table, inputSlew, trial, resistance, inputTail);
        double crossing = lumpedCrossing(source, resistance * trial, matchLevel);
        double charge = sourceResponse(line, line::Quantity::NearCharge, normalise(source, timeUnit),
                                       (crossing - source.t.front()) / timeUnit);
        return charge * wire.capacitance / matchLevel;
    };

    // Solve matched(C) = C: a plain step first, then secant steps, kept inside a bracket once one is seen
    double ceff = std::min(total, highest);
    bool settled = false;
    int iteration = 0;
    double previous = 0.0, previousGap = 0.0;
    double below = 0.0, belowGap = 0.0, above = 0.0, aboveGap = 0.0;
    bool haveBelow = false, haveAbove = false;
    while (iteration < limits.maxIterations) {
        ++iteration;
        double next = matched(ceff);
        double gap = next - ceff;
        if (std::fabs(gap) <= limits.tolerance * next) {
            ceff = next;
            settled = true;
            break;
        }
        if (gap > 0.0) {
            below = ceff;
            belowGap = gap;
            haveBelow = true;
        } else {
            above = ceff;
            aboveGap = gap;
            haveAbove = true;
        }
        double trial = next;
        if (iteration > 1 && gap != previousGap) trial = ceff - gap * (ceff - previous) / (gap - previousGap);
        if (haveBelow && haveAbove) {
            double low = std::min(below, above), high = std::max(below, above);
            if (!(trial > low && trial < high)) trial = below - belowGap * (above - below) / (aboveGap - belowGap);
            if (!(trial > low && trial < high)) trial = 0.5 * (low + high);
        }
        previous = ceff;
        previousGap = gap;
        ceff = std::clamp(trial, lowest, highest);
    }
    if (!settled)
        throw Error(net + ": Ceff did not settle to a relative " + std::to_string(limits.tolerance) + " within " +
                    std::to_string(limits.maxIterations) + " iterations (last " + femto(ceff) + ")");
    if (ceff < lowest || ceff > highest * (1 + 1e-9))
        throw Error(net + ": Ceff " + femto(ceff) + " lies off " + table.cell + "'s load axis " + femto(lowest) +
                    " to " + femto(highest));

    // Drive the exact line with the settled source
    Source source = interpolateSource(table, inputSlew, ceff, resistance, inputTail);
    EdgeResult edge = driveLine(line, resistance, source, wire, thresholds);
    edge.source = source;
    edge.inputRising = table.inputRising;
    edge.outputRising = table.outputRising;
    edge.ceff = ceff;
    edge.iterations = iteration;
    return edge;
}

}  // namespace dewl::timing
