// ----------------------------------------------------------------------------
// linear.hpp           Linear loop transfer and jitter estimate
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <string>
#include <utility>
#include <vector>

#include "params.hpp"

namespace pll {

struct OperatingPoint {
    Mode mode = Mode::dual;
    int band = 0, kp = 32, ki = 16;
    double vtune_i = 0;
};

struct LinearLoop {
    double i_p = 0, i_i = 0;            // A, mean of up and down
    double k_vp = 0, k_vi = 0;          // Hz/V, local
    double f_vco = 0;
    double crossover_hz = 0, phase_margin_deg = 0;
    double zero_hz = 0, pole_hz = 0;
    double bandwidth_hz = 0, peaking_db = 0;
    double static_offset_s = 0;         // feedback late is positive
    double duty_prop = 0, duty_int = 0;  // pump on-time in lock over the reference period
    double jitter_s = 0;                // estimate, 10 kHz to 62.5 MHz
    std::vector<std::pair<std::string, double>> jitter_by_source;

    std::complex<double> open_loop(double f) const;

    double r_p = 0, c_p = 0, c_i = 0, n_div = 0, delay = 0;
};

// Reference oscillator: -130 dBc/Hz at 10 kHz, 1/f^2 down to a -160 dBc/Hz floor
double reference_phase_noise(double f);

constexpr double jitter_f_low = 10e3;
constexpr double jitter_f_high = 62.5e6;

LinearLoop analyse(const Params& params, const OperatingPoint& point, bool with_noise);

}  // namespace pll
