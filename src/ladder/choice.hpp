// Ladder and table choices
#pragma once

#include <string>
#include <vector>

#include "ladder/ladder.hpp"

namespace dewl::ladder {

// A stand-in for the line: a ladder, or one of the word-line paper's lumped entries. R keeps the line's resistance
// alone (R_T + R into C_T), C its capacitance alone (R_T into C + C_T), N neither (R_T into C_T).
struct Candidate {
    bool lumped = false;
    Kind kind = Kind::L;
    int stages = 0;
    char entry = 'N';

    // "L1", "pi2", "T3", "R", "C" or "N"
    std::string name() const;
};

// The candidate a name gives; anything else is an error naming it
Candidate parseCandidate(const std::string& name);

// Smallest pole of a candidate behind rt and loaded by ct, in the line's units. A lumped entry left with no
// resistance or no capacitance has none, and its pole is infinite.
double candidatePole(const Candidate& candidate, double rt, double ct);

// (sigma1(candidate) - sigma1(line)) / sigma1(line), positive for a candidate faster than the line
double signedRemp(const Candidate& candidate, double rt, double ct);

// Nodes with capacitance: the ladder's own count, one for a lumped entry
int nodeCount(const Candidate& candidate, double rt, double ct);

struct Choice {
    Candidate candidate;
    double remp = 0.0;     // signed
    int nodes = 0;
};

// Ladders are tried up to this many stages
constexpr int maxStages = 20;

// The simplest ladder whose REMP lies within tol: one stage upward, and within a stage count L, pi, then T. Past
// maxStages it is an error naming the best REMP found.
Choice chooseLadder(double rt, double ct, double tol);

// The same with the paper's lumped entries tried first, as dewl table does: N, then R and C (the smaller REMP first
// where both qualify), then the ladders
Choice chooseEntry(double rt, double ct, double tol);

// Times of the far-end step response reaching `level` (in units of CR): of a ladder, and of the exact line
double ladderCrossing(const Ladder& ladder, double level);
double lineCrossing(double rt, double ct, double level);

}  // namespace dewl::ladder
