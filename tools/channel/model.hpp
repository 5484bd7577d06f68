// The interposer line model: per-mm RLGC with skin and dielectric branches, and its netlist.
#pragma once

#include <string>
#include <vector>

// A branch of a Foster or Debye network: its corner and its weight
struct Branch {
    double corner_hz;
    double weight;
};

struct LineModel {
    // GEOMETRY
    double length_mm = 3.0;
    int sections = 20;

    // CONDUCTOR, per mm
    double rdc = 3.0;        // ohm/mm at DC
    double skin = 4.0;       // ohm/mm added at 8 GHz, rising as sqrt(f); fitted
    std::vector<Branch> foster;  // weight: ohm per ohm of skin

    // DIELECTRIC, per mm
    double capacitance = 0.15e-12;  // F/mm at DC, neighbours grounded
    double loss_tangent = 0.02;     // of the DC capacitance, 1-100 GHz
    std::vector<Branch> debye;      // weight: F per F of ground capacitance per unit loss tangent

    // COUPLING to each neighbour
    double kc = 0.08;        // mutual C over line C
    double kl = 0.15;        // inductive coupling coefficient; fitted

    double z0 = 50.0;        // at 8 GHz, sets the external inductance
    double pad = 150e-15;    // pad and ESD at each end

    double section_mm() const { return length_mm / sections; }

    // External inductance per mm for z0 at 8 GHz, given the skin network's
    // internal inductance and the dielectric's effective capacitance there
    double external_inductance() const;

    // Delay of the lossless line at 8 GHz, s
    double delay() const;
};

// Least-squares weights for R proportional to sqrt(f) and for a constant loss tangent
std::vector<Branch> fit_foster(const std::vector<double> &corners, double f_low, double f_high,
                               double &worst_relative_error);
std::vector<Branch> fit_debye(const std::vector<double> &corners, double f_low, double f_high,
                              double &worst_relative_error);

// The whole channel.sp text
std::string write_netlist(const LineModel &line, const std::string &command,
                          const std::vector<std::string> &fit_notes);

// Engineering notation with a SPICE suffix
std::string spice_number(double value);
