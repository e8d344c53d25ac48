// Edges that start short of the rail
#pragma once

#include <memory>
#include <vector>

#include "line/line.hpp"
#include "timing/driver_model.hpp"
#include "timing/engine.hpp"
#include "timing/net.hpp"

namespace dewl::timing {

// Share of a start's deficit left where the rail waveform crosses each kept level, bilinear between the start grid's
// points, never extrapolated
std::vector<double> interpolatePersistence(const DriverTable& table, double slew, double load);

// Release time of a start (s from the input's 50 % crossing, negative) at an input slew, linear between start slews
double startRelease(const DriverTable& table, double slew);

// Source behind R_T that gives a lumped load of time constant `tau` the deficit left from a start one swing short
// of the rail: p + tau dp/dt from the release on, p sampled at the rail waveform's crossings and decaying past the
// last one as the rail waveform settles. Times in s from the input's 50 % crossing.
Source startSource(const Waveform& rail, const std::vector<double>& persistence, double release, double tau);

// Far end and near end of a timed edge at any time (s from its input's 50 % crossing), as shares of its swing: the
// first window up to the delay threshold, the second window up to the upper slew threshold, the settling resistance
// past it, and what a start short of the rail adds to every part. The net must outlive it.
class EdgeWaveform {
public:
    explicit EdgeWaveform(const NetResult& net);
    EdgeWaveform(const EdgeWaveform&) = delete;
    EdgeWaveform& operator=(const EdgeWaveform&) = delete;

    double far(double t) const;

    // Near end past the far end's upper slew threshold, where the settling resistance drives the line
    double near(double t) const;

    // The start's part alone at the far end or near end; zero before the release
    double start(bool farEnd, double t) const;

private:
    struct Part {
        std::shared_ptr<const line::Line> line;
        Source source;   // on the line's time scale, from its own first breakpoint
        double origin = 0.0;
        double offset = 0.0;
        std::unique_ptr<SourceResponse> far;
        std::unique_ptr<SourceResponse> near;
    };
    void build(Part& part, const LineDrive& drive, double offset, bool withNear);
    double value(const Part& part, bool farEnd, double t) const;

    const NetResult& net_;
    double timeUnit_;
    Part lower_;
    Part upper_;
    Part settling_;
    Part start_;
    bool started_ = false;
};

// Add a start short of the rail to a timed edge whose result holds its release and deficits, and time its far end
// again: delay, slew, upper slew crossing, tail crossing and tail ratio. A level the far end has passed at the
// release is an error naming `net`.
void applyStart(NetResult& result, const Thresholds& thresholds, const std::string& net);

}  // namespace dewl::timing
