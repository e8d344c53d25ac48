// Distributed RC line
#include "line/line.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <sstream>
#include <string>

#include "util/error.hpp"

namespace dewl::line {

namespace {

constexpr double pi = 3.14159265358979323846;

// Terms of the step series are dropped once sigma t passes this, where e^-40 is about 4e-18
constexpr double tailExponent = 40.0;

// Cap on poles summed for one early-time value, which sets the earliest time the series serves (about 4e-10 CR)
constexpr int maxPoleCount = 100000;

std::string text(double value) {
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

void checkLine(double rt, double ct) {
    if (!std::isfinite(rt) || rt < 0.0) throw Error("line: rt must be a finite value >= 0, got " + text(rt));
    if (!std::isfinite(ct) || ct < 0.0) throw Error("line: ct must be a finite value >= 0, got " + text(ct));
}

double denominatorSlope(double x, double rt, double ct) {
    double product = rt * ct;
    double sum = rt + ct;
    double c = std::cos(x);
    double s = std::sin(x);
    return -2.0 * product * x * c - (1.0 - product * x * x) * s - sum * (s + x * c);
}

// Brent's method on a confirmed sign change, to a relative 1e-12 in x
double brent(const std::function<double(double)>& f, double a, double b, double fa, double fb) {
    const double tolerance = 1e-12;
    double c = a;
    double fc = fa;
    double d = b - a;
    double e = d;
    for (int iteration = 0; iteration < 300; ++iteration) {
        if ((fb > 0.0) == (fc > 0.0)) {
            c = a;
            fc = fa;
            d = b - a;
            e = d;
        }
        if (std::fabs(fc) < std::fabs(fb)) {
            a = b;
            b = c;
            c = a;
            fa = fb;
            fb = fc;
            fc = fa;
        }
        double limit = 2.0 * std::numeric_limits<double>::epsilon() * std::fabs(b) + 0.5 * tolerance * std::fabs(b);
        double middle = 0.5 * (c - b);
        if (std::fabs(middle) <= limit || fb == 0.0) return b;

        // Try interpolation, fall back to bisection
        if (std::fabs(e) >= limit && std::fabs(fa) > std::fabs(fb)) {
            double s = fb / fa;
            double p;
            double q;
            if (a == c) {
                p = 2.0 * middle * s;
                q = 1.0 - s;
            } else {
                double r = fb / fc;
                double t = fa / fc;
                p = s * (2.0 * middle * t * (t - r) - (b - a) * (r - 1.0));
                q = (t - 1.0) * (r - 1.0) * (s - 1.0);
            }
            if (p > 0.0) q = -q;
            else p = -p;
            if (2.0 * p < std::min(3.0 * middle * q - std::fabs(limit * q), std::fabs(e * q))) {
                e = d;
                d = p / q;
            } else {
                d = middle;
                e = d;
            }
        } else {
            d = middle;
            e = d;
        }
        a = b;
        fa = fb;
        b += std::fabs(d) > limit ? d : (middle > 0.0 ? limit : -limit);
        fb = f(b);
    }
    throw Error("line: root search did not converge near x = " + text(b));
}

// Root k (from 1) of D lies in its own branch of tan x, ((k - 3/2) pi, (k - 1/2) pi), and on one side of (k - 1) pi
double root(int k, double rt, double ct) {
    // Return the roots of cos x exactly, because they sit on the branch ends where D is only rounding noise
    if (rt + ct == 0.0) return (k - 0.5) * pi;

    auto f = [rt, ct](double x) { return denominator(x, rt, ct); };

    // Check both halves of the branch
    double left = k == 1 ? 0.0 : (k - 1.5) * pi;
    double middle = k == 1 ? 0.0 : (k - 1.0) * pi;
    double right = (k - 0.5) * pi;
    double fLeft = f(left);
    double fMiddle = f(middle);
    double fRight = f(right);
    if (fMiddle == 0.0 && k > 1) return middle;
    bool lower = k > 1 && (fLeft > 0.0) != (fMiddle > 0.0);
    bool upper = (fMiddle > 0.0) != (fRight > 0.0);
    if (lower == upper)
        throw Error("line: no single sign change of D for pole " + std::to_string(k) + " at rt = " + text(rt) +
                    ", ct = " + text(ct));
    return lower ? brent(f, left, middle, fLeft, fMiddle) : brent(f, middle, right, fMiddle, fRight);
}

// Residue numerators on s' = -x^2
double numerator(Quantity quantity, double x, double ct) {
    switch (quantity) {
        case Quantity::FarVoltage: return 1.0;
        case Quantity::NearVoltage: return std::cos(x) - ct * x * std::sin(x);
        case Quantity::NearCharge: return std::sin(x) / x + ct * std::cos(x);
    }
    return 0.0;
}

// C_k = N(p) / (p dD/ds'), and with s' = -x^2 that is 2 N / (x dD/dx)
double residue(Quantity quantity, double x, double rt, double ct) {
    return 2.0 * numerator(quantity, x, ct) / (x * denominatorSlope(x, rt, ct));
}

double initialValue(Quantity quantity, double rt) {
    return quantity == Quantity::NearVoltage && rt == 0.0 ? 1.0 : 0.0;
}

}  // namespace

double denominator(double x, double rt, double ct) {
    return (1.0 - rt * ct * x * x) * std::cos(x) - (rt + ct) * x * std::sin(x);
}

std::vector<Pole> poles(double rt, double ct, int count) {
    checkLine(rt, ct);
    if (count < 1) throw Error("line: pole count must be at least 1, got " + std::to_string(count));
    std::vector<Pole> result;
    result.reserve(count);
    for (int k = 1; k <= count; ++k) {
        double x = root(k, rt, ct);
        result.push_back({x * x, residue(Quantity::FarVoltage, x, rt, ct)});
    }
    return result;
}

Pole smallestPole(double rt, double ct) {
    return poles(rt, ct, 1).front();
}

Line::Line(double rt, double ct, int poleCount) : rt_(rt), ct_(ct) {
    checkLine(rt, ct);
    if (poleCount < 1) throw Error("line: pole count must be at least 1, got " + std::to_string(poleCount));
    for (int k = 1; k <= poleCount; ++k) {
        double x = root(k, rt, ct);
        sigmas_.push_back(x * x);
        farResidues_.push_back(residue(Quantity::FarVoltage, x, rt, ct));
        nearResidues_.push_back(residue(Quantity::NearVoltage, x, rt, ct));
        chargeResidues_.push_back(residue(Quantity::NearCharge, x, rt, ct));
    }
}

const std::vector<double>& Line::residues(Quantity quantity) const {
    switch (quantity) {
        case Quantity::FarVoltage: return farResidues_;
        case Quantity::NearVoltage: return nearResidues_;
        case Quantity::NearCharge: return chargeResidues_;
    }
    return farResidues_;
}

double Line::finalValue(Quantity quantity) const {
    return quantity == Quantity::NearCharge ? 1.0 + ct_ : 1.0;
}

double Line::step(Quantity quantity, double t) const {
    if (!std::isfinite(t)) throw Error("line: step response asked at a time that is not finite");
    if (t < 0.0) return 0.0;
    if (t == 0.0) return initialValue(quantity, rt_);
    return finalValue(quantity) + modeSum(quantity, t, false);
}

// The ramp is N(0) t + sum C_k (1 - e^-sigma_k t) / sigma_k. Sum of C_k / sigma_k over every pole is H'(0), so only
// the decaying part is summed over poles, which leaves no truncated tail at late times.
double Line::ramp(Quantity quantity, double t) const {
    if (!std::isfinite(t)) throw Error("line: ramp response asked at a time that is not finite");
    if (t <= 0.0) return 0.0;
    return finalValue(quantity) * t + slopeAtZero(quantity) - modeSum(quantity, t, true);
}

double Line::slopeAtZero(Quantity quantity) const {
    double load = rt_ * ct_ + 0.5 + rt_ + ct_;
    switch (quantity) {
        case Quantity::FarVoltage: return -load;
        case Quantity::NearVoltage: return 0.5 + ct_ - load;
        case Quantity::NearCharge: return 1.0 / 6.0 + 0.5 * ct_ - (1.0 + ct_) * load;
    }
    return 0.0;
}

double Line::modeSum(Quantity quantity, double t, bool divide) const {
    const std::vector<double>& stored = residues(quantity);
    double sum = 0.0;
    for (size_t k = 0; k < sigmas_.size(); ++k) {
        double term = stored[k] * std::exp(-sigmas_[k] * t);
        sum += divide ? term / sigmas_[k] : term;
    }

    // Extend the series at early times, where the stored poles leave a tail; sigma_k >= ((k - 3/2) pi)^2 bounds it
    double needed = std::ceil(std::sqrt(tailExponent / t) / pi + 1.5);
    if (needed <= static_cast<double>(sigmas_.size())) return sum;
    if (needed > maxPoleCount)
        throw Error("line: response at t = " + text(t) + " CR would need more than " + std::to_string(maxPoleCount) +
                    " poles");
    for (int k = static_cast<int>(sigmas_.size()) + 1; k <= static_cast<int>(needed); ++k) {
        double x = root(k, rt_, ct_);
        double term = residue(quantity, x, rt_, ct_) * std::exp(-x * x * t);
        sum += divide ? term / (x * x) : term;
    }
    return sum;
}

double pwlResponse(const Line& line, Quantity quantity, const Pwl& source, double t) {
    if (source.t.empty() || source.t.size() != source.v.size())
        throw Error("line: piecewise-linear source needs equal, non-empty time and value lists");
    for (size_t i = 0; i < source.t.size(); ++i) {
        if (!std::isfinite(source.t[i]) || !std::isfinite(source.v[i]))
            throw Error("line: piecewise-linear source has a value that is not finite at point " + std::to_string(i));
        if (i > 0 && source.t[i] < source.t[i - 1])
            throw Error("line: piecewise-linear source times fall at point " + std::to_string(i));
    }

    // Start from the held first value, then add each segment as a ramp pair or a step
    double value = source.v.front() * line.finalValue(quantity);
    for (size_t i = 0; i + 1 < source.t.size(); ++i) {
        double span = source.t[i + 1] - source.t[i];
        double rise = source.v[i + 1] - source.v[i];
        if (rise == 0.0) continue;
        if (span == 0.0) {
            value += rise * line.step(quantity, t - source.t[i]);
            continue;
        }
        double slope = rise / span;
        value += slope * (line.ramp(quantity, t - source.t[i]) - line.ramp(quantity, t - source.t[i + 1]));
    }
    return value;
}

double stepCrossing(const Line& line, Quantity quantity, double level) {
    double final = line.finalValue(quantity);
    if (!std::isfinite(level) || level <= 0.0 || level >= final)
        throw Error("line: crossing level " + text(level) + " lies outside (0, " + text(final) + ")");
    if (initialValue(quantity, line.rt()) >= level) return 0.0;

    // Bracket the crossing by doubling and halving
    double high = 1.0;
    int count = 0;
    while (line.step(quantity, high) < level) {
        high *= 2.0;
        if (++count > 200) throw Error("line: step response never reaches " + text(level));
    }
    double low = high / 2.0;
    count = 0;
    while (line.step(quantity, low) >= level) {
        high = low;
        low /= 2.0;
        if (++count > 200) throw Error("line: step response reaches " + text(level) + " too early to resolve");
    }

    // Bisect to a relative 1e-12
    for (int iteration = 0; iteration < 200 && high - low > 1e-12 * high; ++iteration) {
        double middle = 0.5 * (low + high);
        if (line.step(quantity, middle) >= level) high = middle;
        else low = middle;
    }
    return 0.5 * (low + high);
}

double t09Exact(double rt, double ct) {
    return stepCrossing(Line(rt, ct), Quantity::FarVoltage, 0.9);
}

double t09Formula(double rt, double ct, double a, double b) {
    checkLine(rt, ct);
    return a + b * (rt + ct + rt * ct);
}

double elmore(double rt, double ct) {
    checkLine(rt, ct);
    return rt + rt * ct + 0.5 + ct;
}

T09Coefficients fitT09(const std::vector<T09Point>& points) {
    // Minimise the sum of ((a + b x) / t - 1)^2, a linear fit in 1 / t and x / t
    double uu = 0.0, uv = 0.0, vv = 0.0, u1 = 0.0, v1 = 0.0;
    double first = 0.0;
    bool spread = false;
    for (size_t k = 0; k < points.size(); ++k) {
        const T09Point& point = points[k];
        checkLine(point.rt, point.ct);
        if (!(point.t09 > 0.0) || !std::isfinite(point.t09)) throw Error("t0.9 fit: a t0.9 is not positive");
        double x = point.rt + point.ct + point.rt * point.ct;
        if (k == 0) first = x;
        else if (x != first) spread = true;
        double u = 1.0 / point.t09;
        double v = x / point.t09;
        uu += u * u;
        uv += u * v;
        vv += v * v;
        u1 += u;
        v1 += v;
    }
    if (!spread) throw Error("t0.9 fit: the points need two distinct values of rt + ct + rt ct");
    double determinant = uu * vv - uv * uv;
    return {(u1 * vv - v1 * uv) / determinant, (v1 * uu - u1 * uv) / determinant};
}

T09Worst worstT09Error(const std::vector<T09Point>& points, const T09Coefficients& coefficients) {
    if (points.empty()) throw Error("t0.9 fit: no points");
    T09Worst worst;
    bool first = true;
    for (const T09Point& point : points) {
        double error = t09Formula(point.rt, point.ct, coefficients.a, coefficients.b) / point.t09 - 1.0;
        if (first || std::fabs(error) > std::fabs(worst.error)) worst = {error, point};
        first = false;
    }
    return worst;
}

}  // namespace dewl::line
