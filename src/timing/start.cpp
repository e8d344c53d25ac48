// Edges that start short of the rail
#include "timing/start.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "model/cell.hpp"
#include "util/error.hpp"

namespace dewl::timing {

namespace {

std::string percent(double share) {
    std::ostringstream text;
    text.precision(3);
    text << 100.0 * share << " %";
    return text.str();
}

}  // namespace

std::vector<double> interpolatePersistence(const DriverTable& table, double slew, double load) {
    std::string name = table.cell + " " + table.relatedPin;
    if (!(table.startShare > 0.0) || table.persistence.empty())
        throw Error(name + ": no start short of the rail was characterised; characterise the cell again");
    AxisPoint across = locate(table.startSlews, slew, name + " start input slew (s)");
    AxisPoint down = locate(table.startLoads, load, name + " start load (F)");
    size_t levels = table.persistence.front().front().size();
    std::vector<double> result(levels, 0.0);
    for (int i = 0; i < 2; ++i) {
        double slewWeight = i ? across.weight : 1.0 - across.weight;
        if (slewWeight == 0.0) continue;
        for (int j = 0; j < 2; ++j) {
            double loadWeight = j ? down.weight : 1.0 - down.weight;
            if (loadWeight == 0.0) continue;
            const std::vector<double>& point = table.persistence[across.index + i][down.index + j];
            for (size_t l = 0; l < levels; ++l) result[l] += slewWeight * loadWeight * point[l];
        }
    }
    return result;
}

double startRelease(const DriverTable& table, double slew) {
    std::string name = table.cell + " " + table.relatedPin;
    if (!(table.startShare > 0.0) || table.startReleases.size() != table.startSlews.size())
        throw Error(name + ": no start short of the rail was characterised; characterise the cell again");
    AxisPoint across = locate(table.startSlews, slew, name + " start input slew (s)");
    if (table.startSlews.size() == 1) return table.startReleases.front();
    return (1.0 - across.weight) * table.startReleases[across.index] +
           across.weight * table.startReleases[across.index + 1];
}

Source startSource(const Waveform& rail, const std::vector<double>& persistence, double release, double tau) {
    if (rail.times.size() != persistence.size() || rail.levels.size() != rail.times.size() || rail.times.size() < 3)
        throw Error("start: the deficit left needs one value at every level of the rail waveform");
    if (!(tau > 0.0) || !std::isfinite(release)) throw Error("start: the release and R_T C must be finite and positive");

    // Deficit left at the release and at every later crossing
    std::vector<double> times = {release};
    std::vector<double> left = {1.0};
    for (size_t k = 0; k < rail.times.size(); ++k) {
        if (!(rail.times[k] > times.back())) continue;
        times.push_back(rail.times[k]);
        left.push_back(persistence[k]);
    }
    size_t n = times.size();
    if (n < 3) throw Error("start: the rail waveform crosses fewer than two levels after the release");

    // Slope at each sample by the quadratic through it and its neighbours
    std::vector<double> slope(n);
    for (size_t k = 0; k < n; ++k) {
        size_t a = k == 0 ? 0 : (k + 1 == n ? n - 3 : k - 1);
        double t0 = times[a], t1 = times[a + 1], t2 = times[a + 2];
        double v0 = left[a], v1 = left[a + 1], v2 = left[a + 2];
        double t = times[k];
        slope[k] = v0 * (2 * t - t1 - t2) / ((t0 - t1) * (t0 - t2)) + v1 * (2 * t - t0 - t2) / ((t1 - t0) * (t1 - t2)) +
                   v2 * (2 * t - t0 - t1) / ((t2 - t0) * (t2 - t1));
    }

    // Step from zero at the release, then p + tau dp/dt
    Source source;
    double lead = 1e-3 * (times[1] - times[0]);
    source.t.push_back(release - lead);
    source.v.push_back(0.0);
    for (size_t k = 0; k < n; ++k) {
        source.t.push_back(times[k]);
        source.v.push_back(left[k] + tau * slope[k]);
    }

    // Let what is left decay past the last crossing as the rail waveform settles
    size_t last = rail.times.size() - 1;
    double railSlope = (rail.levels[last] - rail.levels[last - 1]) / (rail.times[last] - rail.times[last - 1]);
    double settle = (1.0 - rail.levels[last]) / railSlope;
    if (!(settle > 0.0) || !std::isfinite(settle)) throw Error("start: the rail waveform does not settle");
    for (double multiple : {0.5, 1.0, 2.0, 3.0, 5.0}) {
        double remaining = left.back() * std::exp(-multiple);
        source.t.push_back(times.back() + multiple * settle);
        source.v.push_back(remaining * (1.0 - tau / settle));
    }
    source.t.push_back(times.back() + 8.0 * settle);
    source.v.push_back(0.0);
    return source;
}

EdgeWaveform::EdgeWaveform(const NetResult& net) : net_(net) {
    if (!(net.wireResistance > 0.0) || !(net.wireCapacitance > 0.0))
        throw Error("edge waveform: the wire needs positive R and C");
    timeUnit_ = net.wireResistance * net.wireCapacitance;
    const EdgeResult& edge = net.edge;
    build(lower_, {edge.driverResistance, edge.source, edge.loadCapacitance, 0.0}, 0.0, false);
    build(upper_, edge.upperDrive, edge.upperDrive.offset, false);
    build(settling_, edge.settlingDrive, edge.settlingDrive.offset, true);
    started_ = edge.startNear != 0.0 || edge.startFar != 0.0;
    if (started_) build(start_, edge.startDrive, 0.0, true);
}

void EdgeWaveform::build(Part& part, const LineDrive& drive, double offset, bool withNear) {
    if (!(drive.resistance > 0.0) || drive.source.t.empty() || drive.load < 0.0)
        throw Error("edge waveform: a line solve of the edge is missing");
    part.line = solvedLine(drive.resistance / net_.wireResistance, drive.load / net_.wireCapacitance);
    part.origin = drive.source.t.front();
    part.offset = offset;
    for (size_t k = 0; k < drive.source.t.size(); ++k) {
        part.source.t.push_back((drive.source.t[k] - part.origin) / timeUnit_);
        part.source.v.push_back(drive.source.v[k]);
    }
    part.far = std::make_unique<SourceResponse>(*part.line, line::Quantity::FarVoltage, part.source);
    if (withNear) part.near = std::make_unique<SourceResponse>(*part.line, line::Quantity::NearVoltage, part.source);
}

double EdgeWaveform::value(const Part& part, bool farEnd, double t) const {
    double scaled = (t - part.offset - part.origin) / timeUnit_;
    return farEnd ? (*part.far)(scaled) : (*part.near)(scaled);
}

double EdgeWaveform::start(bool farEnd, double t) const {
    const EdgeResult& edge = net_.edge;
    if (!started_ || t < edge.release) return 0.0;

    // The driver's part, then the line's own deficit decaying through its slowest pole
    double driven = edge.startNear * value(start_, farEnd, t);
    double sigma = start_.line->sigmas().front();
    double deficit = farEnd ? edge.startFar : edge.startNear;
    return driven + deficit * std::exp(-sigma * (t - edge.release) / timeUnit_);
}

double EdgeWaveform::far(double t) const {
    const EdgeResult& edge = net_.edge;
    const Part& part = t <= edge.railDelay ? lower_ : t <= edge.railUpper ? upper_ : settling_;
    return value(part, true, t) + start(true, t);
}

double EdgeWaveform::near(double t) const {
    const EdgeResult& edge = net_.edge;
    if (!(t > edge.railUpper))
        throw Error("edge waveform: the near end is known only past the far end's upper slew threshold");
    return value(settling_, false, t) + start(false, t);
}

void applyStart(NetResult& result, const Thresholds& thresholds, const std::string& net) {
    EdgeResult& edge = result.edge;
    EdgeWaveform waveform(result);

    // Find each level's first crossing from the release, at or before its crossing from the rail when the start
    // leads it
    auto crossing = [&](double level, double rail) {
        double from = edge.release;
        if (!(waveform.far(from) < level))
            throw Error(net + ": the far end has passed " + percent(level) + " of its swing at the release, " +
                        percent(edge.startFar) + " short of the rail");
        double to = std::max(rail, from);
        for (int step = 0; waveform.far(to) < level; ++step) {
            if (step >= 40) throw Error(net + ": the far end never reaches " + percent(level) + " of its swing");
            to += 0.25 * (to - from) + 1e-15;
        }

        // Take the first sample past the level, then bisect back to it
        const int samples = 32;
        double before = from;
        double after = to;
        for (int k = 1; k <= samples; ++k) {
            double t = from + (to - from) * k / samples;
            if (waveform.far(t) >= level) {
                after = t;
                break;
            }
            before = t;
        }
        for (int k = 0; k < 60 && after - before > 1e-16; ++k) {
            double middle = 0.5 * (before + after);
            (waveform.far(middle) >= level ? after : before) = middle;
        }
        return 0.5 * (before + after);
    };
    double railLower = edge.railUpper - edge.railSlew;
    double tailLevel = std::max(model::tailLevel, thresholds.slewUpper);
    double lower = crossing(thresholds.slewLower, railLower);
    double middle = crossing(thresholds.delay, edge.railDelay);
    double upper = crossing(thresholds.slewUpper, edge.railUpper);
    double tail = crossing(tailLevel, edge.farEndTail);
    edge.delay = middle;
    edge.wireDelay = edge.delay - edge.cellDelay;
    edge.slew = upper - lower;
    edge.upperTime = upper;
    edge.farEndTail = tail;
    edge.tail = model::inputTail(lower, upper, tail);
    edge.split = model::inputSplit(lower, middle, upper);
}

}  // namespace dewl::timing
