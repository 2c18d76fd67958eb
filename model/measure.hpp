// ----------------------------------------------------------------------------
// measure.hpp          Jitter, spur, quadrature and phase measurements
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <functional>
#include <stdexcept>
#include <vector>

namespace pll {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Noise and jitter
// ----------------------------------------------------------------------------
// Timing jitter spectral density (s^2/Hz) of a carrier whose single-sideband
// phase noise is dbc_per_hz, with S_phi = 2 L.
double jitter_density(double dbc_per_hz, double carrier_hz);

// RMS of a jitter density (s^2/Hz) integrated from f_low to f_high, in s.
double integrate_jitter(const std::function<double(double)>& density, double f_low, double f_high);

// ----------------------------------------------------------------------------
// Closed-loop transfer
// ----------------------------------------------------------------------------
struct Response {
    double bandwidth_hz;  // first -3 dB point above the peak
    double peaking_db;    // highest gain over the DC gain
};

// transfer(f) is normalised to 1 at low frequency.
Response closed_loop_response(const std::function<std::complex<double>(double)>& transfer, double f_low, double f_high);

// ----------------------------------------------------------------------------
// Reference spur
// ----------------------------------------------------------------------------
// Peak amplitude of the component at f_mod of a frequency waveform sampled at
// rising times over a whole number of periods of f_mod (trapezoid rule).
double frequency_component(const std::vector<double>& times, const std::vector<double>& hertz, double f_mod);

// Sideband of a sinusoidal FM of peak deviation deviation_hz at f_mod, in dBc.
double fm_sideband_dbc(double deviation_hz, double f_mod);

// ----------------------------------------------------------------------------
// Quadrature and phase error
// ----------------------------------------------------------------------------
// Largest departure from 90 degrees between successive rising edges of I, Q,
// IB and QB (in that order), each given as one time in any period.
double quadrature_error_deg(double i, double q, double ib, double qb, double period);

// Nearest feedback edge to each reference edge, as t_fb - t_ref. A reference
// edge with no feedback edge within half a period fails.
std::vector<double> pair_edges(const std::vector<double>& reference, const std::vector<double>& feedback, double period);

// Largest magnitude of the last count errors.
double worst_error(const std::vector<double>& errors, size_t count);

}  // namespace pll
