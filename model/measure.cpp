// ----------------------------------------------------------------------------
// measure.cpp          Jitter, spur, quadrature and phase measurements
// ----------------------------------------------------------------------------
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace pll {

namespace {
constexpr double pi = 3.14159265358979323846;
constexpr int points_per_decade = 400;

void require_finite(double value, const char* what) {
    if (!std::isfinite(value)) throw MeasureError(std::string(what) + " is not a number");
}
}  // namespace

// ----------------------------------------------------------------------------
// Noise and jitter
// ----------------------------------------------------------------------------
double jitter_density(double dbc_per_hz, double carrier_hz) {
    require_finite(dbc_per_hz, "phase noise");
    if (!(carrier_hz > 0)) throw MeasureError("carrier frequency is not positive");
    double radians = 2 * std::pow(10.0, dbc_per_hz / 10);
    double omega = 2 * pi * carrier_hz;
    return radians / (omega * omega);
}

double integrate_jitter(const std::function<double(double)>& density, double f_low, double f_high) {
    if (!(f_low > 0) || !(f_high > f_low) || !std::isfinite(f_high))
        throw MeasureError("integration band must satisfy 0 < f_low < f_high");

    // Simpson's rule in ln f, where the densities are smooth
    double span = std::log(f_high / f_low);
    int intervals = 2 * static_cast<int>(std::ceil(span / std::log(10.0) * points_per_decade / 2));
    double step = span / intervals;
    double sum = 0;
    for (int k = 0; k <= intervals; ++k) {
        double f = f_low * std::exp(k * step);
        double value = density(f);
        if (!std::isfinite(value) || value < 0) throw MeasureError("jitter density is negative or not a number");
        double weight = (k == 0 || k == intervals) ? 1 : (k % 2 ? 4 : 2);
        sum += weight * value * f;
    }
    return std::sqrt(sum * step / 3);
}

// ----------------------------------------------------------------------------
// Closed-loop transfer
// ----------------------------------------------------------------------------
Response closed_loop_response(const std::function<std::complex<double>(double)>& transfer, double f_low, double f_high) {
    if (!(f_low > 0) || !(f_high > f_low)) throw MeasureError("response band must satisfy 0 < f_low < f_high");
    auto gain = [&](double f) {
        double value = std::abs(transfer(f));
        if (!std::isfinite(value)) throw MeasureError("transfer is not a number");
        return value;
    };
    double reference = gain(f_low);
    if (std::abs(reference - 1) > 0.05) throw MeasureError("transfer is not near 1 at the low end of the band");

    const double corner = 1 / std::sqrt(2.0);
    double span = std::log(f_high / f_low);
    int count = static_cast<int>(std::ceil(span / std::log(10.0) * points_per_decade));
    double peak = reference, below = f_low, above = 0;
    for (int k = 1; k <= count; ++k) {
        double f = f_low * std::exp(span * k / count);
        double value = gain(f);
        peak = std::max(peak, value);
        if (value < corner) {
            above = f;
            break;
        }
        below = f;
    }
    if (above == 0) throw MeasureError("transfer does not fall 3 dB within the band");

    // refine the crossing
    for (int k = 0; k < 60; ++k) {
        double middle = std::sqrt(below * above);
        (gain(middle) < corner ? above : below) = middle;
    }
    return {std::sqrt(below * above), 20 * std::log10(peak)};
}

// ----------------------------------------------------------------------------
// Reference spur
// ----------------------------------------------------------------------------
double frequency_component(const std::vector<double>& times, const std::vector<double>& hertz, double f_mod) {
    if (times.size() != hertz.size() || times.size() < 16) throw MeasureError("too few frequency samples");
    if (!(f_mod > 0)) throw MeasureError("modulation frequency is not positive");
    for (size_t k = 0; k < times.size(); ++k) {
        require_finite(times[k], "a sample time");
        require_finite(hertz[k], "a frequency sample");
        if (k && !(times[k] > times[k - 1])) throw MeasureError("sample times do not rise");
    }
    double periods = (times.back() - times.front()) * f_mod;
    if (periods < 0.5 || std::abs(periods - std::round(periods)) > 1e-6)
        throw MeasureError("samples do not span a whole number of periods");

    std::complex<double> sum = 0;
    for (size_t k = 1; k < times.size(); ++k) {
        double step = times[k] - times[k - 1];
        auto term = [&](size_t j) { return hertz[j] * std::polar(1.0, -2 * pi * f_mod * times[j]); };
        sum += 0.5 * step * (term(k - 1) + term(k));
    }
    return 2 * std::abs(sum) / (times.back() - times.front());
}

double fm_sideband_dbc(double deviation_hz, double f_mod) {
    require_finite(deviation_hz, "deviation");
    if (!(f_mod > 0) || deviation_hz < 0) throw MeasureError("deviation or modulation frequency out of range");
    double index = deviation_hz / f_mod;
    double ratio = std::cyl_bessel_j(1.0, index) / std::cyl_bessel_j(0.0, index);
    return 20 * std::log10(std::max(ratio, 1e-30));
}

// ----------------------------------------------------------------------------
// Quadrature and phase error
// ----------------------------------------------------------------------------
double quadrature_error_deg(double i, double q, double ib, double qb, double period) {
    if (!(period > 0)) throw MeasureError("period is not positive");
    double edges[4] = {i, q, ib, qb};
    for (double edge : edges) require_finite(edge, "an edge time");
    double worst = 0;
    for (int k = 0; k < 4; ++k) {
        double gap = std::fmod((edges[(k + 1) % 4] - edges[k]) / period * 360.0, 360.0);
        if (gap < 0) gap += 360.0;
        worst = std::max(worst, std::abs(gap - 90.0));
    }
    return worst;
}

std::vector<double> pair_edges(const std::vector<double>& reference, const std::vector<double>& feedback, double period) {
    if (reference.empty() || feedback.empty()) throw MeasureError("no edges to pair");
    for (double edge : reference) require_finite(edge, "a reference edge");
    for (double edge : feedback) require_finite(edge, "a feedback edge");
    std::vector<double> sorted = feedback;
    std::sort(sorted.begin(), sorted.end());
    std::vector<double> errors;
    for (double time : reference) {
        auto after = std::lower_bound(sorted.begin(), sorted.end(), time);
        double best = INFINITY;
        if (after != sorted.end()) best = *after - time;
        if (after != sorted.begin() && std::abs(*(after - 1) - time) < std::abs(best)) best = *(after - 1) - time;
        if (!(std::abs(best) <= period / 2)) throw MeasureError("a reference edge has no feedback edge within half a period");
        errors.push_back(best);
    }
    return errors;
}

double worst_error(const std::vector<double>& errors, size_t count) {
    if (count == 0 || errors.size() < count) throw MeasureError("fewer errors than the window");
    double worst = 0;
    for (size_t k = errors.size() - count; k < errors.size(); ++k) {
        require_finite(errors[k], "a phase error");
        worst = std::max(worst, std::abs(errors[k]));
    }
    return worst;
}

}  // namespace pll
