// ----------------------------------------------------------------------------
// linear.cpp           Linear loop transfer and jitter estimate
// ----------------------------------------------------------------------------
#include "linear.hpp"

#include <cmath>
#include <functional>

#include "measure.hpp"

namespace pll {

namespace {
constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
const std::complex<double> j(0, 1);
}  // namespace

double reference_phase_noise(double f) { return 10 * std::log10(1e-13 * (1e4 / f) * (1e4 / f) + 1e-16); }

std::complex<double> LinearLoop::open_loop(double f) const {
    std::complex<double> s = 2 * pi * f * j;
    std::complex<double> z_p = r_p / (1.0 + s * r_p * c_p);
    return std::exp(-s * delay) * (i_p * k_vp * z_p + i_i * k_vi / (s * c_i)) / (n_div * s);
}

LinearLoop analyse(const Params& params, const OperatingPoint& point, bool with_noise) {
    params.require_band(point.mode, point.band);
    if (with_noise) params.require_noise(point.mode);

    LinearLoop loop;
    loop.r_p = params.r_p;
    loop.c_p = params.c_p;
    loop.c_i = params.c_i;
    loop.n_div = params.n_div;
    loop.delay = params.div_delay + params.pfd_delay;
    loop.f_vco = params.n_div * params.f_ref;

    // pumps at the operating point
    double prop_up = params.prop_up(point.kp).at(params.vcm);
    double prop_dn = params.prop_dn(point.kp).at(params.vcm);
    double int_up = params.int_up(point.ki).at(point.vtune_i);
    double int_dn = params.int_dn(point.ki).at(point.vtune_i);
    double leak = params.int_leak().at(point.vtune_i);
    loop.i_p = 0.5 * (prop_up + prop_dn);
    loop.i_i = 0.5 * (int_up + int_dn);
    if (!(loop.i_p > 0) || !(loop.i_i > 0)) throw ParamError("a pump delivers no current at this code");
    loop.k_vp = params.proportional_gain(point.mode, point.band, point.vtune_i);
    loop.k_vi = params.integral_gain(point.mode, point.band, point.vtune_i);
    if (!(loop.k_vp > 0) || !(loop.k_vi > 0)) throw ParamError("a tuning gain is not positive at this point");

    // corner frequencies
    loop.pole_hz = 1 / (2 * pi * params.r_p * params.c_p);
    loop.zero_hz = loop.i_i * loop.k_vi / (2 * pi * params.c_i * loop.i_p * loop.k_vp * params.r_p);
    double below = 1e3, above = params.f_ref;
    if (std::abs(loop.open_loop(below)) < 1 || std::abs(loop.open_loop(above)) > 1)
        throw MeasureError("loop gain does not cross unity between 1 kHz and f_ref");
    for (int k = 0; k < 80; ++k) {
        double middle = std::sqrt(below * above);
        (std::abs(loop.open_loop(middle)) > 1 ? below : above) = middle;
    }
    loop.crossover_hz = std::sqrt(below * above);
    loop.phase_margin_deg = 180 + std::arg(loop.open_loop(loop.crossover_hz)) * 180 / pi;

    auto closed = [&](double f) {
        auto gain = loop.open_loop(f);
        return gain / (1.0 + gain);
    };
    Response response = closed_loop_response(closed, 1e3, params.f_ref / 2);
    loop.bandwidth_hz = response.bandwidth_hz;
    loop.peaking_db = response.peaking_db;

    // static offset where the integral pump balances over the reset pulse
    double period = 1 / params.f_ref;
    double reset = params.pfd_reset;
    double late = (int_dn * reset - int_up * reset - leak * period) / int_up;
    loop.static_offset_s = late >= 0 ? late : -(int_up * reset - int_dn * reset + leak * period) / int_dn;
    double up_time = reset + std::max(loop.static_offset_s, 0.0);
    double dn_time = reset + std::max(-loop.static_offset_s, 0.0);
    loop.duty_prop = loop.duty_int = (reset + std::abs(loop.static_offset_s)) / period;
    if (!with_noise) return loop;

    // ------------------------------------------------------------------------
    // Noise sources at the delivered clock, as timing jitter density
    // ------------------------------------------------------------------------
    const Noise& vco = params.noise.at(std::string("vco_pn_") + mode_name(point.mode));
    const Noise& cp_prop = params.noise.at("cp_prop_noise");
    const Noise& cp_int = params.noise.at("cp_int_noise");
    const Noise& bias = params.noise.at("bias_noise");
    double kelvin = params.temp + 273.15;
    double f_out = loop.f_vco / 2;
    double charge_prop = prop_up * up_time - prop_dn * dn_time;
    double charge_int = int_up * up_time - int_dn * dn_time;

    struct Path {
        std::complex<double> error, tracking, per_volt_p, per_volt_i, node_p, node_i;
    };
    auto paths = [&](double f) {
        std::complex<double> s = 2 * pi * f * j;
        auto gain = loop.open_loop(f);
        Path path;
        path.error = 1.0 / (1.0 + gain);
        path.tracking = gain / (1.0 + gain);
        path.per_volt_p = loop.k_vp / (s * loop.f_vco) * path.error;
        path.per_volt_i = loop.k_vi / (s * loop.f_vco) * path.error;
        path.node_p = params.r_p / (1.0 + s * params.r_p * params.c_p);
        path.node_i = 1.0 / (s * params.c_i);
        return path;
    };
    auto flicker = [](const Noise& noise, double f) { return noise.level * (1 + noise.corner / f); };
    auto vco_noise = [&](double f) {
        double at_1mhz = std::pow(10.0, vco.level / 10);
        double shape = (1e6 / f) * (1e6 / f) * (1 + vco.corner / f) / (1 + vco.corner / 1e6);
        return 10 * std::log10(at_1mhz * shape);
    };

    std::vector<std::pair<std::string, std::function<double(double)>>> sources = {
        {"reference", [&](double f) { return jitter_density(reference_phase_noise(f), params.f_ref) * std::norm(paths(f).tracking); }},
        {"vco", [&](double f) { return jitter_density(vco_noise(f), loop.f_vco) * std::norm(paths(f).error); }},
        {"cp_prop", [&](double f) {
             auto path = paths(f);
             return flicker(cp_prop, f) * loop.duty_prop * std::norm(path.node_p * path.per_volt_p);
         }},
        {"cp_int", [&](double f) {
             auto path = paths(f);
             return flicker(cp_int, f) * loop.duty_int * std::norm(path.node_i * path.per_volt_i);
         }},
        {"filter", [&](double f) {
             auto path = paths(f);
             double thermal = 4 * boltzmann * kelvin * params.r_p;
             std::complex<double> divider = 1.0 / (1.0 + 2 * pi * f * j * params.r_p * params.c_p);
             return thermal * std::norm(divider * path.per_volt_p);
         }},
        {"bias", [&](double f) {
             // the reference noise scales up and down together, so only each pump's net charge is modulated
             auto path = paths(f);
             auto both = charge_prop / period * path.node_p * path.per_volt_p + charge_int / period * path.node_i * path.per_volt_i;
             return flicker(bias, f) * std::norm(both);
         }},
        {"divider", [&](double f) { return jitter_density(params.floors.at("div_noise"), params.f_ref) * std::norm(paths(f).tracking); }},
        {"output", [&](double) { return jitter_density(params.floors.at("out_noise"), f_out); }},
    };

    double total = 0;
    for (const auto& [name, density] : sources) {
        double rms = integrate_jitter(density, jitter_f_low, jitter_f_high);
        loop.jitter_by_source.emplace_back(name, rms);
        total += rms * rms;
    }
    loop.jitter_s = std::sqrt(total);
    return loop;
}

}  // namespace pll
