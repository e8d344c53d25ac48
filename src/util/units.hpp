// Unit parsing and printing
#pragma once

#include <string>

namespace dewl {

// Lengths need a unit (um, mm, nm, m); the result is in micrometres
double parseLengthUm(const std::string& text);

// Capacitance with an optional unit (f, fF, pF, ...); a bare number is in farads unless defaultScale says otherwise
double parseCapacitance(const std::string& text, double defaultScale = 1.0);

// Resistance with an optional suffix (k, meg, ohm); the result is in ohms
double parseResistance(const std::string& text);

// Time with an optional unit (ps, ns, s); a bare number is in seconds unless defaultScale says otherwise
double parseTime(const std::string& text, double defaultScale = 1.0);

// A share written as 3% or 0.03
double parseFraction(const std::string& text);

// A plain number; the whole text must be used
double parseNumber(const std::string& text, const std::string& what);

// A capacitance in fF to four significant figures, for messages
std::string femto(double farad);

// A value with a fixed number of decimals
std::string fixed(double value, int digits);

}  // namespace dewl
