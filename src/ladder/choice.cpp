// Ladder and table choices
#include "ladder/choice.hpp"

#include <cctype>
#include <cmath>
#include <limits>
#include <sstream>

#include "util/error.hpp"

namespace dewl::ladder {

namespace {

std::string percent(double share) {
    std::ostringstream text;
    text.setf(std::ios::showpos | std::ios::fixed);
    text.precision(3);
    text << 100.0 * share << " %";
    return text.str();
}

bool within(double remp, double tol) { return std::fabs(remp) <= tol; }

Candidate ladderCandidate(Kind kind, int stages) {
    Candidate candidate;
    candidate.kind = kind;
    candidate.stages = stages;
    return candidate;
}

Candidate lumpedCandidate(char entry) {
    Candidate candidate;
    candidate.lumped = true;
    candidate.entry = entry;
    return candidate;
}

Choice chosen(const Candidate& candidate, double rt, double ct) {
    return {candidate, signedRemp(candidate, rt, ct), nodeCount(candidate, rt, ct)};
}

void checkTolerance(double tol) {
    if (!(tol > 0.0) || !std::isfinite(tol)) throw Error("ladder: the tolerance must be a positive share");
}

Choice firstLadder(double rt, double ct, double tol) {
    Choice best;
    bool any = false;
    for (int stages = 1; stages <= maxStages; ++stages) {
        for (Kind kind : {Kind::L, Kind::Pi, Kind::T}) {
            Choice trial = chosen(ladderCandidate(kind, stages), rt, ct);
            if (within(trial.remp, tol)) return trial;
            if (!any || std::fabs(trial.remp) < std::fabs(best.remp)) best = trial;
            any = true;
        }
    }
    std::ostringstream text;
    text << "ladder: no ladder of up to " << maxStages << " stages lies within " << 100.0 * tol << " % at rt = " << rt
         << ", ct = " << ct << "; the best is " << best.candidate.name() << " at " << percent(best.remp);
    throw Error(text.str());
}

}  // namespace

std::string Candidate::name() const {
    if (lumped) return std::string(1, entry);
    return kindName(kind) + std::to_string(stages);
}

Candidate parseCandidate(const std::string& name) {
    if (name == "R" || name == "C" || name == "N") return lumpedCandidate(name[0]);
    size_t digits = name.find_first_of("0123456789");
    if (digits != std::string::npos && digits > 0 && name.find_first_not_of("0123456789", digits) == std::string::npos &&
        name.size() - digits <= 3) {
        std::string kind = name.substr(0, digits);
        if (kind == "L" || kind == "pi" || kind == "T") {
            int stages = std::stoi(name.substr(digits));
            if (stages >= 1) return ladderCandidate(parseKind(kind), stages);
        }
    }
    throw Error("ladder: '" + name + "' names no candidate (L1, pi2, T3, R, C or N)");
}

double candidatePole(const Candidate& candidate, double rt, double ct) {
    if (!std::isfinite(rt) || rt < 0.0 || !std::isfinite(ct) || ct < 0.0)
        throw Error("ladder: rt and ct must be finite values >= 0");
    if (!candidate.lumped) return Ladder(candidate.kind, candidate.stages, rt, ct).smallestPole();

    // One resistance into one capacitance
    double resistance = candidate.entry == 'R' ? rt + 1.0 : rt;
    double capacitance = candidate.entry == 'C' ? 1.0 + ct : ct;
    double product = resistance * capacitance;
    return product > 0.0 ? 1.0 / product : std::numeric_limits<double>::infinity();
}

double signedRemp(const Candidate& candidate, double rt, double ct) {
    double exact = line::smallestPole(rt, ct).sigma;
    return (candidatePole(candidate, rt, ct) - exact) / exact;
}

int nodeCount(const Candidate& candidate, double rt, double ct) {
    if (candidate.lumped) return 1;
    return Ladder(candidate.kind, candidate.stages, rt, ct).nodeCount();
}

Choice chooseLadder(double rt, double ct, double tol) {
    checkTolerance(tol);
    return firstLadder(rt, ct, tol);
}

Choice chooseEntry(double rt, double ct, double tol) {
    checkTolerance(tol);
    Choice none = chosen(lumpedCandidate('N'), rt, ct);
    if (within(none.remp, tol)) return none;
    Choice resistive = chosen(lumpedCandidate('R'), rt, ct);
    Choice capacitive = chosen(lumpedCandidate('C'), rt, ct);
    bool r = within(resistive.remp, tol);
    bool c = within(capacitive.remp, tol);
    if (r && c) return std::fabs(resistive.remp) <= std::fabs(capacitive.remp) ? resistive : capacitive;
    if (r) return resistive;
    if (c) return capacitive;
    return firstLadder(rt, ct, tol);
}

double ladderCrossing(const Ladder& ladder, double level) {
    double final = ladder.finalValue(line::Quantity::FarVoltage);
    if (!(level > 0.0 && level < final)) throw Error("ladder: crossing level lies outside the response");

    // Bracket from the slowest pole, then bisect to a relative 1e-12; an RC ladder's far end rises monotonically
    double high = 1.0 / ladder.smallestPole();
    int count = 0;
    while (ladder.step(line::Quantity::FarVoltage, high) < level) {
        high *= 2.0;
        if (++count > 200) throw Error("ladder: the step response never reaches the level");
    }
    double low = 0.0;
    for (int iteration = 0; iteration < 300 && high - low > 1e-12 * high; ++iteration) {
        double middle = 0.5 * (low + high);
        if (ladder.step(line::Quantity::FarVoltage, middle) >= level) high = middle;
        else low = middle;
    }
    return 0.5 * (low + high);
}

double lineCrossing(double rt, double ct, double level) {
    return line::stepCrossing(line::Line(rt, ct), line::Quantity::FarVoltage, level);
}

}  // namespace dewl::ladder
