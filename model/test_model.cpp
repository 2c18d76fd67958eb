// ----------------------------------------------------------------------------
// test_model.cpp       Known answers for the model's measurements
// ----------------------------------------------------------------------------
#include <cmath>
#include <complex>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "linear.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "scenario.hpp"

using namespace pll;

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------
namespace {

int failures = 0, checks = 0;
std::string current;
const double pi = 3.14159265358979323846;
const char* nominal = "tests/cases/model/nominal_tt.params";

void check(bool ok, const std::string& what) {
    ++checks;
    if (!ok) {
        ++failures;
        std::cout << "FAIL " << current << ": " << what << "\n";
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text << what << " = " << value << ", expected " << expected << " within " << tolerance;
    check(std::abs(value - expected) <= tolerance, text.str());
}

template <typename Error = std::exception>
void throws(const std::function<void()>& action, const std::string& what) {
    bool thrown = false;
    try {
        action();
    } catch (const Error&) {
        thrown = true;
    }
    check(thrown, what + " must fail");
}

void test(const std::string& name, const std::function<void()>& body) {
    current = name;
    try {
        body();
    } catch (const std::exception& error) {
        ++failures;
        std::cout << "FAIL " << name << ": unexpected " << error.what() << "\n";
    }
}

std::string nominal_text() {
    std::ifstream in(nominal);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

RawParams parse_text(const std::string& text) {
    std::istringstream in(text);
    return RawParams::parse(in, "text");
}

// The nominal file with one line replaced (or removed with an empty text)
std::string edited(const std::string& starts, const std::string& replacement) {
    std::istringstream in(nominal_text());
    std::string out, line;
    bool found = false;
    while (std::getline(in, line)) {
        if (!found && line.rfind(starts, 0) == 0) {
            found = true;
            if (!replacement.empty()) out += replacement + "\n";
            continue;
        }
        out += line + "\n";
    }
    if (!found) throw std::runtime_error("no line starts with " + starts);
    return out;
}

}  // namespace

// ----------------------------------------------------------------------------
// Jitter integration
// ----------------------------------------------------------------------------
void jitter_tests() {
    test("flat -100 dBc/Hz at 2 GHz", [] {
        double rms = integrate_jitter([](double) { return jitter_density(-100, 2e9); }, 10e3, 62.5e6);
        // 2 * 1e-10 * (62.5 MHz - 10 kHz) rad^2, over 2 pi 2 GHz
        near(rms * 1e12, 8.8962, 0.002, "rms jitter (ps)");
    });
    test("1/f^2 from -100 dBc/Hz at 100 kHz", [] {
        auto density = [](double f) { return jitter_density(-100 + 20 * std::log10(1e5 / f), 2e9); };
        double rms = integrate_jitter(density, 10e3, 62.5e6);
        near(rms * 1e12, 1.12531, 0.0005, "rms jitter (ps)");
    });
    test("carrier scales the density", [] {
        near(jitter_density(-120, 125e6) / jitter_density(-120, 2e9), 256, 1e-9, "125 MHz over 2 GHz");
    });
    test("bad band or density fails", [] {
        auto flat = [](double) { return 1e-30; };
        throws([&] { integrate_jitter(flat, 62.5e6, 10e3); }, "swapped band");
        throws([&] { integrate_jitter(flat, 0, 10e3); }, "zero lower limit");
        throws([&] { integrate_jitter([](double) { return std::nan(""); }, 10e3, 62.5e6); }, "nan density");
        throws([&] { integrate_jitter([](double) { return -1e-30; }, 10e3, 62.5e6); }, "negative density");
        throws([&] { jitter_density(std::nan(""), 2e9); }, "nan phase noise");
    });
}

// ----------------------------------------------------------------------------
// Closed-loop response
// ----------------------------------------------------------------------------
void response_tests() {
    test("first-order low pass", [] {
        auto first = [](double f) { return 1.0 / std::complex<double>(1, f / 3e6); };
        Response response = closed_loop_response(first, 1e3, 62.5e6);
        near(response.bandwidth_hz / 1e6, 3.0, 0.003, "bandwidth (MHz)");
        near(response.peaking_db, 0, 1e-3, "peaking (dB)");
    });
    test("second-order, damping 0.3", [] {
        const double zeta = 0.3, fn = 2e6;
        auto second = [&](double f) {
            std::complex<double> s(0, f / fn);
            return 1.0 / (s * s + 2 * zeta * s + 1.0);
        };
        Response response = closed_loop_response(second, 1e3, 62.5e6);
        double expected_bw = fn * std::sqrt(1 - 2 * zeta * zeta + std::sqrt(4 * std::pow(zeta, 4) - 4 * zeta * zeta + 2));
        near(response.bandwidth_hz / 1e6, expected_bw / 1e6, 0.003, "bandwidth (MHz)");
        near(response.peaking_db, 4.8466, 0.005, "peaking (dB)");
    });
    test("transfer off 1 or never falling fails", [] {
        throws([] { closed_loop_response([](double) { return std::complex<double>(2, 0); }, 1e3, 62.5e6); }, "gain of 2");
        throws([] { closed_loop_response([](double) { return std::complex<double>(1, 0); }, 1e3, 62.5e6); }, "flat transfer");
    });
}

// ----------------------------------------------------------------------------
// Linear loop on the nominal parameters
// ----------------------------------------------------------------------------
void linear_tests() {
    test("crossover, zero and pole of the nominal loop", [] {
        Params params = Params::read(nominal);
        OperatingPoint point{Mode::dual, 7, 32, 16, 0.9};
        LinearLoop loop = analyse(params, point, false);
        near(loop.i_p * 1e6, 200, 1e-9, "I_p (uA)");
        near(loop.i_i * 1e6, 20, 1e-9, "I_i (uA)");
        near(loop.k_vp / 1e6, 300, 0.5, "k_vp (MHz/V)");
        near(loop.k_vi / 1e6, 130.7, 0.5, "k_vi (MHz/V)");
        // omega_c = I_p R_p k_vp / N, lifted a few percent by the zero
        double crossover = 200e-6 * 10.7e3 * 300e6 / 32 / (2 * pi);
        near(loop.crossover_hz / crossover, 1.0, 0.03, "crossover over I_p R_p k_vp / 2 pi N");
        near(loop.pole_hz / 1e6, 1 / (2 * pi * 10.7e3 * 0.58e-12) / 1e6, 1e-9, "pole (MHz)");
        near(loop.zero_hz * 2 * pi * 4e-12 * 200e-6 * loop.k_vp * 10.7e3 / (20e-6 * loop.k_vi), 1, 1e-9, "zero");
        check(loop.phase_margin_deg > 70 && loop.phase_margin_deg < 85, "phase margin near 80 degrees");
        check(loop.peaking_db > 0.2 && loop.peaking_db < 0.5, "peaking near 0.34 dB");
    });
    test("static offset of a mismatched pump", [] {
        Params params = Params::read(nominal);
        LinearLoop loop = analyse(params, OperatingPoint{Mode::dual, 7, 32, 16, 0.9}, false);
        // up 2.5% high, so down runs longer by t_r (I_up - I_dn) / I_dn with the feedback early
        near(loop.static_offset_s * 1e12, -200 * 0.05 / 0.975, 0.01, "offset (ps)");
    });
    test("output floor alone", [] {
        RawParams raw = RawParams::read(nominal);
        for (const char* name : {"cp_prop_noise", "cp_int_noise", "bias_noise"}) raw.set(name, {0, 0});
        raw.set("vco_pn_dual", {-300, 0});
        raw.set("div_noise", {-300});
        raw.set("out_noise", {-100});
        raw.set("r_p", {10.7e3});
        Params params(raw);
        LinearLoop loop = analyse(params, OperatingPoint{Mode::dual, 7, 32, 16, 0.9}, true);
        for (const auto& [name, rms] : loop.jitter_by_source)
            if (name == "output") near(rms * 1e12, 8.8962, 0.002, "output share (ps)");
    });
    test("missing noise entry fails", [] {
        Params params(parse_text(edited("out_noise", "")));
        throws([&] { analyse(params, OperatingPoint{Mode::dual, 7, 32, 16, 0.9}, true); }, "no out_noise");
    });
}

// ----------------------------------------------------------------------------
// Reference spur
// ----------------------------------------------------------------------------
void spur_tests() {
    auto samples = [](double deviation, double harmonic, double periods) {
        std::vector<double> times, hertz;
        const double period = 8e-9;
        double t = 0;
        for (int k = 0; t < periods * period; ++k) {
            times.push_back(t);
            hertz.push_back(4e9 + deviation * std::cos(2 * pi * harmonic * t / period + 0.7));
            t += (k % 3 == 0 ? 7e-12 : 23e-12);
        }
        times.back() = periods * period;
        hertz.back() = 4e9 + deviation * std::cos(2 * pi * harmonic * periods + 0.7);
        return std::make_pair(times, hertz);
    };
    test("sinusoidal FM at the reference", [&] {
        auto [times, hertz] = samples(1e6, 1, 4);
        near(frequency_component(times, hertz, 125e6) / 1e6, 1.0, 0.001, "deviation (MHz)");
        near(fm_sideband_dbc(1e6, 125e6), -47.959, 0.002, "sideband (dBc)");
    });
    test("second harmonic does not read as the reference", [&] {
        auto [times, hertz] = samples(1e6, 2, 4);
        check(frequency_component(times, hertz, 125e6) < 1e3, "second harmonic leaks into the fundamental");
    });
    test("garbled samples fail", [&] {
        auto [times, hertz] = samples(1e6, 1, 4);
        throws([&] { frequency_component(times, hertz, 100e6); }, "window not a whole number of periods");
        auto reversed = times;
        std::swap(reversed[5], reversed[6]);
        throws([&] { frequency_component(reversed, hertz, 125e6); }, "falling sample times");
        auto broken = hertz;
        broken[10] = std::nan("");
        throws([&] { frequency_component(times, broken, 125e6); }, "nan sample");
        throws([&] { frequency_component({0, 8e-9}, {1, 1}, 125e6); }, "two samples");
    });
}

// ----------------------------------------------------------------------------
// Quadrature and phase error
// ----------------------------------------------------------------------------
void phase_tests() {
    const double period = 8e-9, quarter = period / 4;
    test("ideal quadrature", [&] { near(quadrature_error_deg(0, quarter, 2 * quarter, 3 * quarter, period), 0, 1e-9, "error"); });
    test("skewed Q or I", [&] {
        near(quadrature_error_deg(0, quarter + 10e-12, 2 * quarter, 3 * quarter, period), 0.45, 1e-9, "Q late");
        near(quadrature_error_deg(10e-12, quarter, 2 * quarter, 3 * quarter, period), 0.45, 1e-9, "I late");
    });
    test("worst gap in either order", [&] {
        near(quadrature_error_deg(0, quarter + 10e-12, 2 * quarter + 30e-12, 3 * quarter, period), 1.35, 1e-9, "30 ps on IB");
        near(quadrature_error_deg(0, quarter + 30e-12, 2 * quarter + 10e-12, 3 * quarter, period), 1.35, 1e-9, "30 ps on Q");
    });
    test("swapped I and Q read large", [&] {
        check(quadrature_error_deg(quarter, 0, 2 * quarter, 3 * quarter, period) >= 90, "swapped pair reads small");
    });
    test("garbled edges fail", [&] {
        throws([&] { quadrature_error_deg(0, std::nan(""), 2 * quarter, 3 * quarter, period); }, "nan edge");
        throws([&] { quadrature_error_deg(0, quarter, 2 * quarter, 3 * quarter, 0); }, "zero period");
    });
    test("edge pairing signs", [&] {
        auto late = pair_edges({8e-9, 16e-9}, {8.03e-9, 16.03e-9}, period);
        near(late[1] * 1e12, 30, 1e-6, "late feedback (ps)");
        auto early = pair_edges({8e-9, 16e-9}, {7.97e-9, 15.97e-9}, period);
        near(early[1] * 1e12, -30, 1e-6, "early feedback (ps)");
        throws([&] { pair_edges({8e-9, 16e-9, 24e-9}, {8e-9, 30e-9}, period); }, "missing feedback edge");
        throws([&] { pair_edges({}, {8e-9}, period); }, "no reference edges");
    });
    test("worst error first or last", [] {
        near(worst_error({5e-12, -40e-12, 3e-12}, 3), 40e-12, 1e-18, "largest first");
        near(worst_error({3e-12, 5e-12, 40e-12}, 3), 40e-12, 1e-18, "largest last");
        near(worst_error({90e-12, 3e-12, 5e-12}, 2), 5e-12, 1e-18, "outside the window");
        throws([] { worst_error({1e-12}, 2); }, "short record");
    });
    test("cycle errors mark a lost edge", [] {
        auto errors = cycle_errors({8e-9, 16e-9, 24e-9}, {8.01e-9, 24.02e-9}, 8e-9);
        near(errors[0] * 1e12, 10, 1e-6, "first (ps)");
        check(std::isnan(errors[1]), "lost edge is not marked");
        near(errors[2] * 1e12, 20, 1e-6, "third (ps)");
    });
}

// ----------------------------------------------------------------------------
// Parameter reader
// ----------------------------------------------------------------------------
void params_tests() {
    test("nominal file reads", [] {
        Params params = Params::read(nominal);
        near(params.r_p, 10.7e3, 1e-9, "r_p");
        check(params.n_div == 32, "n_div");
        near(params.prop_up(32).at(0.9) * 1e6, 205, 1e-9, "Kp 32 up current (uA)");
        near(params.prop_dn(1).at(0.1) * 1e6, 0.975 * 6.25 * 0.4, 1e-9, "bit 0 down near ground (uA)");
        params.require_all_bands(Mode::dual);
        params.require_noise(Mode::fallback);
    });
    test("missing, garbled or short entries fail", [] {
        throws<ParamError>([] { Params(parse_text(edited("r_p ", ""))); }, "missing r_p");
        throws<ParamError>([] { Params(parse_text(edited("cp_int_dn    3", ""))); }, "missing integral bit 3");
        throws<ParamError>([] { Params(parse_text(edited("r_p ", "r_p 10.7k"))); }, "garbled number");
        throws<ParamError>([] { Params(parse_text(edited("c_i ", "c_i 4e-12 5e-12"))); }, "two values for a scalar");
        std::string row = "cp_prop_up   3  5e-05 5e-05 5e-05";
        throws<ParamError>([&] { Params(parse_text(edited("cp_prop_up   3", row))); }, "short row");
        throws<ParamError>([] { parse_text(nominal_text() + "r_q 1\n"); }, "unknown name");
        throws<ParamError>([] { parse_text(nominal_text() + "c_p 1e-12\n"); }, "repeated entry");
        throws<ParamError>([] { parse_text(nominal_text() + "cp_int_up 5 1\n"); }, "integral bit 5");
        throws<ParamError>([] { Params(parse_text(edited("n_div", "n_div 30"))); }, "n_div not a multiple of 4");
    });
    test("scenario entries are checked when used", [] {
        Params params(parse_text(edited("tune_dual       15", "")));
        throws<ParamError>([&] { params.require_all_bands(Mode::dual); }, "band 15 missing");
        params.require_band(Mode::dual, 7);
        try {
            params.frequency(Mode::dual, 15, 0.9, 0.9);
            check(false, "a missing band must throw");
        } catch (const MissingBand& missing) {
            check(missing.band == 15 && missing.mode == Mode::dual, "missing band names band 15, dual mode");
        }
        throws<MissingBand>([&] { params.integral_gain(Mode::dual, 15, 0.9); }, "gain of band 15 missing");
        near(params.frequency(Mode::dual, 14, 0.9, 0.9), Params::read(nominal).frequency(Mode::dual, 14, 0.9, 0.9), 0,
             "other bands unchanged");
        Params windowless(parse_text(edited("pfd_window", "")));
        throws<ParamError>([&] { windowless.require_window(); }, "window missing for the logic");
        Params::read(nominal).require_window();
        throws<ParamError>([] { Params(parse_text(edited("pfd_window", "pfd_window 0"))); }, "zero window");
        Params quiet(parse_text(edited("vco_pn_fallback", "")));
        throws<ParamError>([&] { quiet.require_noise(Mode::fallback); }, "fallback noise missing");
    });
    test("table interpolation and ends", [] {
        Table table({0, 1, 2}, {10, 20, 40});
        near(table.at(0.5), 15, 1e-12, "midpoint");
        near(table.at(1.5), 30, 1e-12, "second segment");
        near(table.at(-1), 10, 1e-12, "below");
        near(table.at(3), 40, 1e-12, "above");
    });
    test("proportional gain moves with f^3", [] {
        Params params = Params::read(nominal);
        double at_7 = params.proportional_gain(Mode::dual, 7, 0.9);
        double at_3 = params.proportional_gain(Mode::dual, 3, 0.9);
        double ratio = params.frequency(Mode::dual, 3, 0.9, 0.9) / params.frequency(Mode::dual, 7, 0.9, 0.9);
        near(at_3 / at_7, ratio * ratio * ratio, 1e-9, "band 3 over band 7");
        check(params.frequency(Mode::dual, 7, 0.9, 1.0) > params.frequency(Mode::dual, 7, 0.9, 0.9), "vtune_p raises f");
        check(params.frequency(Mode::dual, 6, 0.9, 0.9) > params.frequency(Mode::dual, 7, 0.9, 0.9), "band 0 is highest");
    });
}

// ----------------------------------------------------------------------------
// Loop in the time domain, fixed codes
// ----------------------------------------------------------------------------
void loop_tests() {
    auto codes = [](int kp, int ki) {
        LogicOutputs out;
        out.en = true;
        out.rst_div = false;
        out.band = 7;
        out.kp = kp;
        out.ki = ki;
        return out;
    };
    test("free-running divider", [&] {
        Params params = Params::read(nominal);
        FixedCodes fixed(codes(0, 0));
        Loop loop(params, fixed);
        loop.vtune_i = 1.0;
        loop.bias_ready = true;
        loop.start_divider(8e-9);
        loop.run_until(200e-9);
        double f = params.frequency(Mode::dual, 7, 1.0, params.vcm);
        near(loop.fbi_rise.at(0), 8e-9, 1e-15, "first fbi rise");
        near((loop.fbi_rise.at(20) - loop.fbi_rise.at(0)) / 20, 32 / f, 1e-16, "fbi period");
        double error = quadrature_error_deg(loop.fbi_rise.at(5), loop.fbq_rise.at(5), loop.fbi_fall.at(5), loop.fbq_fall.at(5), 32 / f);
        near(error, 0, 1e-6, "feedback quadrature (deg)");
    });
    test("integral charge of one detector cycle", [&] {
        Params params = Params::read(nominal);
        FixedCodes fixed(codes(0, 16));
        Loop loop(params, fixed);
        loop.vtune_i = 0.9;
        loop.bias_ready = true;
        loop.start_divider(8e-9);
        loop.start_reference(8e-9 + 300e-12);
        loop.run_until(8e-9 + 2e-9);
        // feedback first: down for 300 ps plus the reset pulse, up for the reset pulse
        double charge = 0.975 * 20e-6 * 500e-12 - 1.025 * 20e-6 * 200e-12;
        near((0.9 - loop.vtune_i) * 1e3, charge / 4e-12 * 1e3, 0.01, "vtune_i drop (mV)");
    });
    test("presets settle with their time constants", [&] {
        RawParams raw = RawParams::read(nominal);
        raw.set("preset_settle_p", {4e-9});
        Params params(raw);
        LogicOutputs held = codes(0, 0);
        held.preset_i = 3;
        held.preset_p = 1;
        FixedCodes fixed(held);
        Loop loop(params, fixed);
        loop.vtune_i = 0;
        loop.vtune_p = params.vcm;
        loop.run_until(params.preset_settle);
        near(loop.vtune_i, 1.3 * (1 - std::exp(-1.0)), 1e-4, "vtune_i after one time constant (V)");
        loop.run_until(2 * params.preset_settle);
        near(loop.vtune_p, 0.5 + 0.4 * std::exp(-2 * params.preset_settle / 4e-9), 1e-4, "vtune_p towards vp_lo (V)");
    });
    test("bias start-up holds the oscillator", [&] {
        struct Switched : Logic {
            LogicOutputs codes;
            LogicOutputs eval(const LogicInputs&) override { return codes; }
        } logic;
        logic.codes.en = false;
        Params params = Params::read(nominal);
        Loop loop(params, logic);
        loop.vtune_i = 0.9;
        loop.run_until(10e-9);
        logic.codes.en = true;
        loop.set_rst_n(true);
        loop.run_until(10e-9 + 0.9 * params.startup);
        check(!loop.bias_ready && loop.frequency() == 0, "oscillator runs before the start-up time");
        loop.run_until(10e-9 + 1.1 * params.startup);
        check(loop.bias_ready && loop.frequency() > 3e9, "oscillator still held after the start-up time");
    });
    test("step response corrects towards zero", [&] {
        Params params = Params::read(nominal);
        FixedRun run;
        run.point = OperatingPoint{Mode::dual, 7, 32, 16, 0.8442};
        run.vtune_p = params.vcm;
        run.step_s = 500e-12;
        run.cycles = 10;
        Results late = run_step(params, run);
        near(result(late, "error_ps_0"), -500, 1e-3, "first error (ps)");
        check(std::abs(result(late, "error_ps_9")) < 0.5 * 500, "error halves within ten cycles");
        check(result(late, "error_ps_1") > -500, "correction has the wrong sign");
        run.step_s = -500e-12;
        Results early = run_step(params, run);
        near(result(early, "error_ps_0"), 500, 1e-3, "first error, reference early (ps)");
        check(result(early, "error_ps_1") < 500, "correction has the wrong sign, reference early");
    });
}

// ----------------------------------------------------------------------------
// Case files
// ----------------------------------------------------------------------------
void case_tests() {
    const std::string base = "params ../../tests/cases/model/nominal_tt.params\n";
    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        return parse_case(in, "build/model/test.case");
    };
    test("case file reads", [&] {
        Case run = parse("# title\n" + base + "scale c_i 2.5\nshift tune_dual 1e6\nmode fallback\ncycles 100\n"
                         "at 10 write 1 0x87\nat 5 jump 200\nexpect lock = 1\nexpect lock_time_us in 0 12\n");
        check(run.title == "title", "title");
        check(run.mode == Mode::fallback && run.cycles == 100, "mode and cycles");
        check(run.actions.size() == 2 && run.actions[0].kind == "jump" && run.actions[1].values[1] == 0x87, "actions in order");
        Params params(run.raw);
        near(params.c_i, 10e-12, 1e-20, "scaled c_i");
    });
    test("spread widens the band steps about 4 GHz", [&] {
        Case run = parse(base + "spread dual 1.5\nexpect lock = 1\n");
        Params spread(run.raw);
        Params plain = Params::read(nominal);
        auto step = [](const Params& p) { return p.frequency(Mode::dual, 7, 0.9, 0.9) - p.frequency(Mode::dual, 8, 0.9, 0.9); };
        near(step(spread) / step(plain), 1.5, 1e-9, "band step ratio");
        near(spread.frequency(Mode::dual, 7, 0.9, 1.0) - spread.frequency(Mode::dual, 7, 0.9, 0.9),
             plain.frequency(Mode::dual, 7, 0.9, 1.0) - plain.frequency(Mode::dual, 7, 0.9, 0.9), 1e3, "proportional step kept");
        near(spread.frequency(Mode::fallback, 7, 0.9, 0.9), plain.frequency(Mode::fallback, 7, 0.9, 0.9), 1e-3, "fallback untouched");
    });
    test("bad case lines fail", [&] {
        throws<ParamError>([&] { parse(base + "expect lock ~ 1\n"); }, "unknown comparison");
        throws<ParamError>([&] { parse(base + "expect lock in 1\n"); }, "range with one bound");
        throws<ParamError>([&] { parse(base + "at 10 kick 1\nexpect lock = 1\n"); }, "unknown action");
        throws<ParamError>([&] { parse("scale c_i 2\n" + base + "expect lock = 1\n"); }, "edit before params");
        throws<ParamError>([&] { parse(base); }, "no expectation");
        throws<ParamError>([&] { parse(base + "scale c_x 2\nexpect lock = 1\n"); }, "scale of an unknown entry");
    });
    test("judge counts failures and unknown values", [] {
        Results results = {{"lock", 1}, {"band", 7}, {"lock_time_us", std::nan("")}};
        std::vector<Check> checks = {{"lock", "=", {1}, 1}, {"band", "in", {8, 9}, 2}, {"lock_time_us", "<=", {12}, 3},
                                     {"absent", ">=", {0}, 4}};
        std::ostringstream out;
        check(judge(results, checks, out) == 3, "three failures");
    });
}

int main() {
    jitter_tests();
    response_tests();
    linear_tests();
    spur_tests();
    phase_tests();
    params_tests();
    loop_tests();
    case_tests();
    std::cout << checks - failures << " checks passed, " << failures << " failed\n";
    return failures || !checks ? 1 : 0;
}
