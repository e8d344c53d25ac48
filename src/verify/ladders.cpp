// Ladders and the line against ngspice
#include "verify/ladders.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <map>
#include <regex>
#include <sstream>

#include "ladder/choice.hpp"
#include "spice/ngspice.hpp"
#include "util/error.hpp"
#include "verify/histogram.hpp"
#include "verify/poles.hpp"

namespace dewl::verify {

namespace {

// A miss where dewl itself fails, in percent or percentage points
constexpr double failedMiss = 100.0;

// Steps of the time-step check, against those of the runs
constexpr int checkFactor = 4;

// Largest relative shift of a crossing that the time-step check allows
constexpr double checkLimit = 1e-5;

// Points a deck holds at most, so that the runs spread over the jobs
constexpr size_t deckPoints = 36;

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    return value ? value : "";
}

bool same(double a, double b) {
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

std::string at(double rt, double ct) {
    return "rt " + spice::number(rt) + " ct " + spice::number(ct);
}

std::string percentText(double share) {
    char text[32];
    std::snprintf(text, sizeof text, "%g %%", 100.0 * share);
    return text;
}

double parseValue(const std::string& text, int lineNumber) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw Error("ladders: log line " + std::to_string(lineNumber) + ": '" + text + "' is not a number");
    return value;
}

std::string sectionName(ladder::Kind kind) {
    switch (kind) {
        case ladder::Kind::L: return "lsec";
        case ladder::Kind::Pi: return "pisec";
        case ladder::Kind::T: return "tsec";
    }
    return "";
}

std::string templateName(ladder::Kind kind) {
    switch (kind) {
        case ladder::Kind::L: return "ref_ladder_l";
        case ladder::Kind::Pi: return "ref_ladder_pi";
        case ladder::Kind::T: return "ref_ladder_t";
    }
    return "";
}

// The worst of a figure's values, its histogram in tenths of the bound and every miss by name
void report(const std::string& figure, const std::string& title, const NamedErrors& values, double limit,
              double scale, const std::string& unit) {
    if (values.errors.empty()) throw Error("ladders: " + figure + " has no values");
    size_t worst = worstIndex(values.errors);
    std::printf("ladders: worst %s is %.6g%s at %s\n", figure.c_str(), values.errors[worst], unit.c_str(),
                values.names[worst].c_str());
    std::printf("%s = %.6g\n", figure.c_str(), values.errors[worst]);
    Histogram histogram(0.0, limit * scale, 10);
    for (double error : values.errors) histogram.add(error * scale);
    std::fputs(histogram.render("ladders: " + title).c_str(), stdout);
    auto misses = pastLimit(values.errors, limit);
    for (size_t i : misses)
        std::printf("miss %s %s error=%.4g%s\n", figure.c_str(), values.names[i].c_str(), values.errors[i],
                    unit.c_str());
    std::printf("ladders: %zu of %zu past the bound of %g%s\n\n", misses.size(), values.errors.size(), limit,
                unit.c_str());
    std::fflush(stdout);
}

// One deck of the bench and what it asks for
struct Deck {
    std::string name;
    ladder::Kind kind = ladder::Kind::Pi;
    int stages = 0;
    bool poles = false;
    std::vector<ReferencePoint> points;
    std::vector<ReferencePoint> measured;
    std::vector<PzRun> pz;
};

// Split points into decks of one driver each, R_T = 0 apart, at most `limit` points a deck
std::vector<Deck> decksFor(const std::string& name, ladder::Kind kind, int stages, bool poles,
                           const std::vector<ReferencePoint>& points, size_t limit) {
    std::vector<Deck> decks;
    for (bool near : {true, false}) {
        std::vector<ReferencePoint> group;
        for (const ReferencePoint& point : points)
            if ((point.rt == 0.0) == near) group.push_back(point);
        for (size_t first = 0; first < group.size(); first += limit) {
            Deck deck;
            deck.name = name + (near ? "_near" : "") +
                        (group.size() > limit ? "_" + std::to_string(first / limit + 1) : "");
            deck.kind = kind;
            deck.stages = stages;
            deck.poles = poles;
            deck.points.assign(group.begin() + first, group.begin() + std::min(group.size(), first + limit));
            decks.push_back(deck);
        }
    }
    return decks;
}

void runDeck(Deck& deck, const std::string& folder) {
    std::string text = referenceDeck(deck.kind, deck.stages, deck.points, deck.poles);
    auto output = spice::run(folder + "/" + deck.name, deck.name, text);
    try {
        deck.measured = parseTimesLog(output.log, deck.points);
        if (!deck.poles) return;
        std::vector<PzRun> asked;
        for (const ReferencePoint& point : deck.points) {
            PzRun run;
            run.rt = point.rt;
            run.ct = point.ct;
            asked.push_back(run);
        }
        deck.pz = parsePzLog(output.log, asked, [&deck](const PzRun& run) {
            return referencePoleCount(deck.kind, deck.stages, run.rt, run.ct);
        });
        for (const PzRun& run : deck.pz)
            if (!run.rejected.empty()) throw Error(".pz at " + at(run.rt, run.ct) + " is unusable (" + run.rejected + ")");
    } catch (const Error& error) {
        throw Error(output.deckPath + ": " + error.what());
    }
}

const ReferencePoint& pointOf(const std::vector<Deck>& decks, double rt, double ct) {
    for (const Deck& deck : decks)
        for (const ReferencePoint& point : deck.measured)
            if (same(point.rt, rt) && same(point.ct, ct)) return point;
    throw Error("ladders: no reference run at " + at(rt, ct));
}

// Check that the runs' time step is far finer than the bounds need: the 30-stage ladder at a fast and a slow point
// moves by less than checkLimit at four times the steps, and one L section at R_T = C_T = 0 meets ln 2 and ln 10
void checkTimeStep(const std::string& folder, int jobs) {
    Deck line;
    line.name = "step_check_pi30";
    line.kind = ladder::Kind::Pi;
    line.stages = 30;
    for (auto [rt, ct] : {std::pair{0.01, 0.01}, std::pair{100.0, 100.0}})
        for (int steps : {transientSteps, checkFactor * transientSteps}) line.points.push_back(referencePoint(rt, ct, steps));
    Deck section;
    section.name = "step_check_l1";
    section.kind = ladder::Kind::L;
    section.stages = 1;
    section.points.push_back(referencePoint(0.0, 0.0));
    std::vector<Deck> decks{line, section};
    spice::runAll({[&]() { runDeck(decks[0], folder); }, [&]() { runDeck(decks[1], folder); }}, jobs);

    double worst = 0.0;
    const auto& fine = decks[0].measured;
    for (size_t i = 0; i + 1 < fine.size(); i += 2) {
        worst = std::max(worst, std::fabs(fine[i].t50 / fine[i + 1].t50 - 1.0));
        worst = std::max(worst, std::fabs(fine[i].t90 / fine[i + 1].t90 - 1.0));
    }
    const ReferencePoint& single = decks[1].measured.front();
    double exact = std::max(std::fabs(single.t50 / std::log(2.0) - 1.0), std::fabs(single.t90 / std::log(10.0) - 1.0));
    std::printf("ladders: time step check: %dx the steps moves a 30-stage crossing by %.2g %%, one L section is off "
                "ln 2 and ln 10 by %.2g %%\n",
                checkFactor, 100.0 * worst, 100.0 * exact);
    if (!(worst <= checkLimit) || !(exact <= checkLimit))
        throw Error("ladders: the transient step is too coarse for the reference (limit " +
                    spice::number(100.0 * checkLimit) + " %)");
}

}  // namespace

std::string LadderCase::name() const {
    std::string what = failure.empty() ? ladder::kindName(kind) + std::to_string(stages) : "no ladder";
    return what + " at " + at(rt, ct) + " (" + origin + ")";
}

std::vector<LadderCase> ladderCases(const std::vector<double>& grid, const std::vector<double>& tolerances,
                                    const std::vector<ladder::PaperTable>& paper) {
    std::vector<LadderCase> cases;

    // Take the table's ladders at each tolerance
    for (double tol : tolerances) {
        for (double rt : grid) {
            for (double ct : grid) {
                LadderCase entry;
                entry.origin = percentText(tol);
                entry.rt = rt;
                entry.ct = ct;
                try {
                    ladder::Choice choice = ladder::chooseEntry(rt, ct, tol);
                    if (choice.candidate.lumped) continue;
                    entry.kind = choice.candidate.kind;
                    entry.stages = choice.candidate.stages;
                } catch (const std::exception& error) {
                    entry.failure = error.what();
                }
                cases.push_back(entry);
            }
        }
    }

    // Take the paper's own ladder entries where they name one
    for (const ladder::PaperTable& table : paper) {
        for (size_t i = 0; i < table.ctValues.size(); ++i) {
            for (size_t j = 0; j < table.rtValues.size(); ++j) {
                std::string name = ladder::candidateName(table.entries[i][j]);
                if (name.empty()) continue;
                ladder::Candidate candidate = ladder::parseCandidate(name);
                if (candidate.lumped) continue;
                LadderCase entry;
                entry.origin = "paper " + table.part;
                entry.kind = candidate.kind;
                entry.stages = candidate.stages;
                entry.rt = table.rtValues[j];
                entry.ct = table.ctValues[i];
                cases.push_back(entry);
            }
        }
    }

    // Add the paper's three-stage ladders on an unloaded line
    for (ladder::Kind kind : {ladder::Kind::L, ladder::Kind::Pi, ladder::Kind::T}) {
        LadderCase entry;
        entry.origin = "fixed";
        entry.kind = kind;
        entry.stages = 3;
        cases.push_back(entry);
    }
    return cases;
}

ReferencePoint referencePoint(double rt, double ct, int steps) {
    if (!std::isfinite(rt) || rt < 0.0 || !std::isfinite(ct) || ct < 0.0)
        throw Error("ladders: rt and ct must be finite and not negative");
    if (steps < 1) throw Error("ladders: a run needs at least one step");
    ReferencePoint point;
    point.rt = rt;
    point.ct = ct;
    point.stop = 4.0 * (rt + rt * ct + ct + 1.0);
    point.rise = 1e-7 * point.stop;
    point.steps = steps;
    return point;
}

int referencePoleCount(ladder::Kind kind, int stages, double rt, double ct) {
    switch (kind) {
        case ladder::Kind::L: return stages;
        case ladder::Kind::Pi: return stages + (rt > 0.0 ? 1 : 0);
        case ladder::Kind::T: return stages + (ct > 0.0 ? 1 : 0);
    }
    return 0;
}

std::string referenceDeck(ladder::Kind kind, int stages, const std::vector<ReferencePoint>& points, bool poles) {
    if (stages < 1) throw Error("ladders: a reference ladder needs a section");
    if (points.empty()) throw Error("ladders: a reference deck needs a point");
    bool near = points.front().rt == 0.0;
    for (const ReferencePoint& point : points)
        if ((point.rt == 0.0) != near) throw Error("ladders: a deck's points must all have R_T = 0 or all R_T > 0");

    // Drive the near end itself where R_T is zero
    std::string driver = near ? "vin near 0 dc 0 ac 1 pwl(0 0 1e-9 1)"
                              : "vin src 0 dc 0 ac 1 pwl(0 0 1e-9 1)\nrdrv src near 1";

    // Chain the sections from near to far
    std::string section = sectionName(kind);
    std::string sections;
    for (int index = 1; index <= stages; ++index) {
        std::string from = index == 1 ? "near" : "n" + std::to_string(index - 1);
        std::string to = index == stages ? "far" : "n" + std::to_string(index);
        sections += "xs" + std::to_string(index) + " " + from + " " + to + " " + section + "\n";
    }

    std::string control;
    for (const ReferencePoint& point : points) {
        std::string where = spice::exact(point.rt) + " " + spice::exact(point.ct);
        if (!near) control += "alter rdrv = " + spice::exact(point.rt) + "\n";
        control += "alter cload = " + spice::exact(point.ct) + "\n";

        // Give the .pz plot a second vector, because print all names a lone vector "all"
        if (poles) {
            control += near ? "pz near 0 far 0 vol pol\n" : "pz src 0 far 0 vol pol\n";
            control += "let marker = 1\necho POINT " + where + " 1\nprint all\n";
        }
        std::string step = spice::exact(point.stop / point.steps);
        control += "alter @vin[pwl] = [ 0 0 " + spice::exact(point.rise) + " 1 ]\n";
        control += "tran " + step + " " + spice::exact(point.stop) + " 0 " + step + "\n";
        control += "meas tran t50 when v(far)=0.5\nmeas tran t90 when v(far)=0.9\n";
        control += "echo TIMES " + where + "\nprint t50 t90\necho END " + where + "\ndestroy all\n";
    }
    std::string name = templateName(kind);
    return spice::fillTemplate(spice::loadTemplate(name),
                               {{"stages", std::to_string(stages)},
                                {"driver", driver},
                                {"sections", sections},
                                {"points", control}},
                               name);
}

std::vector<ReferencePoint> parseTimesLog(const std::string& log, const std::vector<ReferencePoint>& asked) {
    static const std::regex timeLine(R"(^(t50|t90) = (\S+)\s*$)");
    std::vector<ReferencePoint> found;
    std::istringstream lines(log);
    std::string line;
    int lineNumber = 0;
    bool open = false;
    bool has50 = false;
    bool has90 = false;
    double rt = 0.0;
    double ct = 0.0;

    // Read "TAG rt ct" and check it against the point asked for
    auto where = [&](std::istringstream& words, const std::string& tag) {
        std::string rtText;
        std::string ctText;
        std::string extra;
        if (!(words >> rtText >> ctText) || (words >> extra))
            throw Error("ladders: log line " + std::to_string(lineNumber) + " is not '" + tag + " rt ct': " + line);
        rt = parseValue(rtText, lineNumber);
        ct = parseValue(ctText, lineNumber);
    };

    while (std::getline(lines, line)) {
        ++lineNumber;
        std::istringstream words(line);
        std::string first;
        words >> first;

        // Open a point's block
        if (first == "TIMES") {
            if (open) throw Error("ladders: log line " + std::to_string(lineNumber) + " opens a block inside another");
            where(words, "TIMES");
            size_t index = found.size();
            if (index >= asked.size()) throw Error("ladders: the log holds more points than the deck asked for");
            if (!same(rt, asked[index].rt) || !same(ct, asked[index].ct))
                throw Error("ladders: point " + std::to_string(index + 1) + " of the log is " + at(rt, ct) +
                            ", not the one asked for");
            found.push_back(asked[index]);
            open = true;
            has50 = false;
            has90 = false;
            continue;
        }
        if (!open) continue;

        // Close it once both times are in
        if (first == "END") {
            double openRt = rt;
            double openCt = ct;
            where(words, "END");
            if (!same(rt, openRt) || !same(ct, openCt))
                throw Error("ladders: log line " + std::to_string(lineNumber) + " closes another point");
            if (!has50 || !has90)
                throw Error("ladders: the run at " + at(rt, ct) + " has no " + (has50 ? "t90" : "t50") + " in its log");
            open = false;
            continue;
        }

        // Take t50 and t90, and nothing else
        if (first.empty()) continue;
        std::smatch match;
        if (!std::regex_match(line, match, timeLine))
            throw Error("ladders: log line " + std::to_string(lineNumber) + " can't be read: " + line);
        bool fifty = match[1] == "t50";
        if ((fifty && has50) || (!fifty && has90))
            throw Error("ladders: log line " + std::to_string(lineNumber) + " repeats " + std::string(match[1]));
        ReferencePoint& point = found.back();
        double time = parseValue(match[2], lineNumber) - point.rise / 2.0;
        if (!(time > 0.0)) throw Error("ladders: log line " + std::to_string(lineNumber) + " has a time before the input");
        (fifty ? point.t50 : point.t90) = time;
        (fifty ? has50 : has90) = true;
    }
    if (open) throw Error("ladders: the log ends inside the block at " + at(rt, ct));
    if (found.size() != asked.size())
        throw Error("ladders: the log holds " + std::to_string(found.size()) + " of the " +
                    std::to_string(asked.size()) + " points asked for");
    return found;
}

double rempErrorPoints(double remp, double ladderSigma, double pi30Sigma) {
    if (!(ladderSigma > 0.0) || !(pi30Sigma > 0.0)) throw Error("ladders: a reference pole is not positive");
    if (!std::isfinite(remp)) throw Error("ladders: dewl's REMP is not finite");
    return std::fabs(100.0 * remp - 100.0 * (ladderSigma - pi30Sigma) / pi30Sigma);
}

double timeErrorPercent(double value, double reference) {
    if (!(reference > 0.0)) throw Error("ladders: a reference time is not positive");
    if (!std::isfinite(value)) throw Error("ladders: dewl's time is not finite");
    return 100.0 * std::fabs(value / reference - 1.0);
}

void NamedErrors::add(const std::string& name, double error) {
    if (!std::isfinite(error)) throw Error("ladders: the error at " + name + " is not finite");
    names.push_back(name);
    errors.push_back(error);
}

int runLaddersBench(const LaddersOptions& options) {
    const LadderLimits& limits = options.limits;
    for (double limit : {limits.rempPoints, limits.delayPercent, limits.linePercent, limits.coefficient})
        if (!std::isfinite(limit) || limit <= 0.0) throw Error("ladders: every bound must be positive");
    if (options.jobs < 1) throw Error("ladders: at least one ngspice run at once");
    if (options.tolerances.empty()) throw Error("ladders: no tolerance to take the tables at");
    const std::vector<double>& grid = options.grid.empty() ? ladder::paperGrid() : options.grid;
    for (double value : grid)
        if (!std::isfinite(value) || value < 0.0) throw Error("ladders: grid values must be finite and not negative");
    std::string folder = options.folder;
    if (folder.empty()) folder = environment("SIGNOFF_DIR");
    if (folder.empty()) folder = "build/verify-ladders";

    // List the cases and the points each ladder runs at
    std::vector<ladder::PaperTable> paper;
    if (!options.paper.empty()) paper = ladder::readPaperTables(options.paper);
    std::vector<LadderCase> cases = ladderCases(grid, options.tolerances, paper);
    std::map<std::pair<int, int>, std::vector<ReferencePoint>> ladders;
    std::vector<ReferencePoint> casePoints;
    auto addPoint = [](std::vector<ReferencePoint>& points, double rt, double ct) {
        for (const ReferencePoint& point : points)
            if (same(point.rt, rt) && same(point.ct, ct)) return;
        points.push_back(referencePoint(rt, ct));
    };
    size_t failed = 0;
    for (const LadderCase& entry : cases) {
        if (!entry.failure.empty()) {
            ++failed;
            continue;
        }
        addPoint(ladders[{static_cast<int>(entry.kind), entry.stages}], entry.rt, entry.ct);
        addPoint(casePoints, entry.rt, entry.ct);
    }

    // Build every deck: each ladder's own, the 30-stage ladder's .pz at the cases' points and its transients
    std::vector<Deck> decks;
    for (const auto& [key, points] : ladders) {
        auto kind = static_cast<ladder::Kind>(key.first);
        std::string name = "ladder_" + ladder::kindName(kind) + std::to_string(key.second);
        for (Deck& deck : decksFor(name, kind, key.second, true, points, deckPoints)) decks.push_back(deck);
    }
    std::vector<ReferencePoint> linePoints;
    for (double rt : grid)
        for (double ct : grid) addPoint(linePoints, rt, ct);
    size_t firstLine = decks.size();
    for (Deck& deck : decksFor("line_pi30", ladder::Kind::Pi, 30, false, linePoints, deckPoints)) decks.push_back(deck);
    std::vector<PzRun> pzRuns;
    for (double scale : pzScales())
        for (const ReferencePoint& point : casePoints) {
            PzRun run;
            run.rt = point.rt;
            run.ct = point.ct;
            run.scale = scale;
            pzRuns.push_back(run);
        }

    std::printf("ladders: %zu cases (%zu with no ladder named), %zu ladders at %zu points, %zu line points, in %s\n",
                cases.size(), failed, ladders.size(), casePoints.size(), linePoints.size(), folder.c_str());
    std::fflush(stdout);
    checkTimeStep(folder, options.jobs);

    // Run them all
    std::vector<PzPoint> pi30;
    size_t setAside = 0;
    std::vector<std::function<void()>> jobs;
    if (!pzRuns.empty())
        jobs.push_back([&]() {
            std::string name = "pi30_pz";
            // Include the sign-off netlist as the poles bench does, so the run belongs to this circuit; its
            // subcircuits are never placed, so the model library is left out
            auto output = spice::run(folder + "/" + name, name, polesDeck(pzRuns, "", environment("SIGNOFF_NETLIST")));
            std::vector<PzRun> measured;
            try {
                measured = parsePzLog(output.log, pzRuns);
                pi30 = pickPoles(measured);
            } catch (const Error& error) {
                throw Error(output.deckPath + ": " + error.what());
            }
            for (const PzRun& run : measured)
                if (!run.rejected.empty()) ++setAside;
        });
    for (Deck& deck : decks) jobs.push_back([&deck, &folder]() { runDeck(deck, folder); });
    spice::runAll(jobs, options.jobs);
    std::printf("ladders: %zu reference decks are in, and %zu of the %zu 30-stage .pz runs were set aside as short "
                "or complex\n\n",
                decks.size(), setAside, pzRuns.size());
    std::vector<Deck> lineDecks(decks.begin() + static_cast<long>(firstLine), decks.end());

    // Compare REMP and the step times case by case
    NamedErrors remp;
    NamedErrors delay;
    for (const LadderCase& entry : cases) {
        if (!entry.failure.empty()) {
            std::printf("ladders: %s: %s\n", entry.name().c_str(), entry.failure.c_str());
            remp.add(entry.name(), failedMiss);
            delay.add(entry.name(), failedMiss);
            continue;
        }

        // Find its references
        const Deck* own = nullptr;
        size_t index = 0;
        for (size_t d = 0; d < firstLine && !own; ++d) {
            if (decks[d].kind != entry.kind || decks[d].stages != entry.stages) continue;
            for (size_t p = 0; p < decks[d].measured.size(); ++p)
                if (same(decks[d].measured[p].rt, entry.rt) && same(decks[d].measured[p].ct, entry.ct)) {
                    own = &decks[d];
                    index = p;
                    break;
                }
        }
        if (!own) throw Error("ladders: no reference run for " + entry.name());
        double ladderSigma = smallestSigma(own->pz[index].poles);
        double pi30Sigma = 0.0;
        for (const PzPoint& point : pi30)
            if (same(point.rt, entry.rt) && same(point.ct, entry.ct)) pi30Sigma = point.sigma;
        if (!(pi30Sigma > 0.0)) throw Error("ladders: no 30-stage .pz at " + at(entry.rt, entry.ct));
        const ReferencePoint& times = own->measured[index];

        // Count dewl's own failures as misses
        try {
            ladder::Candidate candidate;
            candidate.kind = entry.kind;
            candidate.stages = entry.stages;
            remp.add(entry.name(), rempErrorPoints(ladder::signedRemp(candidate, entry.rt, entry.ct), ladderSigma,
                                                   pi30Sigma));
        } catch (const std::exception& error) {
            std::printf("ladders: %s: dewl gives no REMP (%s)\n", entry.name().c_str(), error.what());
            remp.add(entry.name(), failedMiss);
        }
        try {
            ladder::Ladder built(entry.kind, entry.stages, entry.rt, entry.ct);
            delay.add(entry.name() + " t50", timeErrorPercent(ladder::ladderCrossing(built, 0.5), times.t50));
            delay.add(entry.name() + " t90", timeErrorPercent(ladder::ladderCrossing(built, 0.9), times.t90));
        } catch (const std::exception& error) {
            std::printf("ladders: %s: dewl gives no step times (%s)\n", entry.name().c_str(), error.what());
            delay.add(entry.name(), failedMiss);
        }
    }

    // Compare the line's step times point by point
    NamedErrors line;
    std::vector<line::T09Point> spiceT09;
    std::vector<line::T09Point> dewlT09;
    bool fitFailed = false;
    for (const ReferencePoint& point : linePoints) {
        const ReferencePoint& times = pointOf(lineDecks, point.rt, point.ct);
        std::string name = at(point.rt, point.ct);
        bool fitted = point.rt <= 1.0 && point.ct <= 1.0;
        if (fitted) spiceT09.push_back({point.rt, point.ct, times.t90});
        try {
            line.add(name + " t50", timeErrorPercent(ladder::lineCrossing(point.rt, point.ct, 0.5), times.t50));
            line.add(name + " t90", timeErrorPercent(ladder::lineCrossing(point.rt, point.ct, 0.9), times.t90));
        } catch (const std::exception& error) {
            std::printf("ladders: the line gives no step times at %s (%s)\n", name.c_str(), error.what());
            line.add(name, failedMiss);
        }
        if (!fitted) continue;
        try {
            dewlT09.push_back({point.rt, point.ct, line::t09Exact(point.rt, point.ct)});
        } catch (const std::exception& error) {
            std::printf("ladders: the line gives no t0.9 at %s (%s)\n", name.c_str(), error.what());
            fitFailed = true;
        }
    }

    // Report the four figures
    report("remp_error_pts", "REMP against .pz of the reference and the 30-stage ladder, percentage points", remp,
           limits.rempPoints, 1.0, " pts");
    report("delay_error_pct", "50 % and 90 % times of each ladder against its reference, percent", delay,
           limits.delayPercent, 1.0, " %");
    report("line_delay_error_pct", "50 % and 90 % times of the line against the 30-stage ladder, percent", line,
           limits.linePercent, 1.0, " %");

    NamedErrors coefficients;
    line::T09Coefficients spiceFit = line::fitT09(spiceT09);
    std::printf("ladders: t0.9 fit over %zu points with R_T, C_T <= 1: ngspice a %.6f b %.6f", spiceT09.size(),
                spiceFit.a, spiceFit.b);
    if (fitFailed) {
        std::printf(", dewl none\n");
        coefficients.add("a and b, dewl's fit failed", failedMiss);
    } else {
        try {
            line::T09Coefficients dewlFit = line::fitT09(dewlT09);
            std::printf(", dewl a %.6f b %.6f\n", dewlFit.a, dewlFit.b);
            double a = std::fabs(dewlFit.a - spiceFit.a);
            double b = std::fabs(dewlFit.b - spiceFit.b);
            if (!std::isfinite(a) || !std::isfinite(b)) throw Error("dewl's coefficients are not finite");
            coefficients.add("a", a);
            coefficients.add("b", b);
        } catch (const std::exception& error) {
            std::printf(", dewl none (%s)\n", error.what());
            coefficients.add("a and b, dewl's fit failed", failedMiss);
        }
    }
    report("t09_coefficient_error", "a and b of equation (4) against the ngspice fit, thousandths", coefficients,
           limits.coefficient, 1000.0, "");
    return 0;
}

}  // namespace dewl::verify
