// Distributed RC line
#pragma once

#include <vector>

namespace dewl::line {

// D(x) of equation (1) on the negative real axis, s' = -x^2
double denominator(double x, double rt, double ct);

// One pole of equation (1) at s' = -sigma and the residue C of the far-end step response
struct Pole {
    double sigma = 0.0;
    double residue = 0.0;
};

// The first `count` poles with their far-end residues, by a bracketed root search
std::vector<Pole> poles(double rt, double ct, int count);

// The smallest pole sigma1 and its residue C1
Pole smallestPole(double rt, double ct);

// What a response measures
enum class Quantity { FarVoltage, NearVoltage, NearCharge };

// A line of total R = C = 1 behind rt and loaded by ct. Times are in units of CR; voltages are shares of the
// source; charge is in units of C times the source voltage.
class Line {
public:
    Line(double rt, double ct, int poleCount = 200);

    double rt() const { return rt_; }
    double ct() const { return ct_; }
    const std::vector<double>& sigmas() const { return sigmas_; }
    const std::vector<double>& residues(Quantity quantity) const;

    // Final value of the step response (1 for voltages, 1 + ct for charge)
    double finalValue(Quantity quantity) const;

    // Response to a unit step of the source at t = 0
    double step(Quantity quantity, double t) const;

    // Response to a unit-slope ramp of the source starting at t = 0 (the step response integrated)
    double ramp(Quantity quantity, double t) const;

    // dH/ds' at s' = 0, equal to the sum of C_k / sigma_k over every pole. At the far end it is minus the Elmore delay.
    double slopeAtZero(Quantity quantity) const;

private:
    // Sum of C_k e^(-sigma_k t), or of C_k e^(-sigma_k t) / sigma_k, extended past the stored poles at early times
    double modeSum(Quantity quantity, double t, bool divide) const;

    double rt_;
    double ct_;
    std::vector<double> sigmas_;
    std::vector<double> farResidues_;
    std::vector<double> nearResidues_;
    std::vector<double> chargeResidues_;
};

// A piecewise-linear source: times ascending, held at the first value before and the last value after
struct Pwl {
    std::vector<double> t;
    std::vector<double> v;
};

// Response to a piecewise-linear source, as a sum of ramp responses
double pwlResponse(const Line& line, Quantity quantity, const Pwl& source, double t);

// Time at which the far-end step response first reaches `level`, by its pole series, in units of CR
double stepCrossing(const Line& line, Quantity quantity, double level);

// t0.9 of the exact line, and by equation (4) with coefficients a and b, in units of CR
double t09Exact(double rt, double ct);
double t09Formula(double rt, double ct, double a = 1.02, double b = 2.21);

// Elmore delay rt + rt ct + 1/2 + ct, in units of CR
double elmore(double rt, double ct);

// One t0.9 of the line (units of CR) at rt and ct
struct T09Point {
    double rt = 0.0;
    double ct = 0.0;
    double t09 = 0.0;
};

struct T09Coefficients {
    double a = 0.0;
    double b = 0.0;
};

// a and b of equation (4) by least squares of its relative error at every point, each point weighted alike. Fewer
// than two distinct values of rt + ct + rt ct, or a t0.9 that is not positive, is an error.
T09Coefficients fitT09(const std::vector<T09Point>& points);

// Worst relative error of equation (4) with the given coefficients over the points, signed, and the point it is at
struct T09Worst {
    double error = 0.0;
    T09Point point;
};
T09Worst worstT09Error(const std::vector<T09Point>& points, const T09Coefficients& coefficients);

}  // namespace dewl::line
