// ----------------------------------------------------------------------------
// scenario.cpp         Scenarios of the loop model
// ----------------------------------------------------------------------------
#include "scenario.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>

#include "measure.hpp"

namespace pll {

namespace {

constexpr double lock_error_limit = 50e-12;
constexpr size_t final_window = 40;
const double nan = std::nan("");

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;) tokens.push_back(token);
    return tokens;
}

long parse_count(const std::string& token, const std::string& where) {
    double value = parse_number(token, where);
    if (value < 0 || value != std::floor(value)) throw ParamError(where + ": '" + token + "' is not a count");
    return static_cast<long>(value);
}

std::string folder_of(const std::string& path) {
    auto slash = path.rfind('/');
    return slash == std::string::npos ? "" : path.substr(0, slash + 1);
}

}  // namespace

double result(const Results& results, const std::string& name) {
    for (const auto& [key, value] : results)
        if (key == name) return value;
    return nan;
}

std::vector<double> cycle_errors(const std::vector<double>& reference, const std::vector<double>& feedback, double period) {
    std::vector<double> errors;
    for (double time : reference) {
        auto after = std::lower_bound(feedback.begin(), feedback.end(), time);
        double best = nan;
        if (after != feedback.end()) best = *after - time;
        if (after != feedback.begin() && !(std::abs(best) <= std::abs(*(after - 1) - time))) best = *(after - 1) - time;
        errors.push_back(std::abs(best) <= period / 2 ? best : nan);
    }
    return errors;
}

// ----------------------------------------------------------------------------
// Case files
// ----------------------------------------------------------------------------
Case read_case(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ParamError(path + ": cannot open");
    return parse_case(in, path);
}

Case parse_case(std::istream& in, const std::string& path) {
    Case run;
    auto slash = path.rfind('/');
    run.name = path.substr(slash == std::string::npos ? 0 : slash + 1);
    run.name = run.name.substr(0, run.name.rfind('.'));

    bool have_params = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (number == 1 && line.rfind("#", 0) == 0) run.title = line.substr(line.find_first_not_of("# "));
        line = line.substr(0, line.find('#'));
        auto tokens = split(line);
        if (tokens.empty()) continue;
        std::string where = path + ":" + std::to_string(number);
        const std::string& word = tokens[0];
        auto need = [&](size_t count) {
            if (tokens.size() < count) throw ParamError(where + ": " + word + " needs more values");
        };

        if (word == "params") {
            need(2);
            if (have_params) throw ParamError(where + ": params is given twice");
            run.raw = RawParams::read(folder_of(path) + tokens[1]);
            have_params = true;
        } else if (!have_params && (word == "set" || word == "scale" || word == "shift" || word == "stretch")) {
            throw ParamError(where + ": " + word + " comes before params");
        } else if (word == "set") {
            need(3);
            size_t first = 2;
            std::string key = tokens[1];
            if (tokens[1] == "corner") {
                run.raw.corner = tokens[2];
                continue;
            }
            if (RawParams::is_row(key)) {
                key += " " + tokens[2];
                first = 3;
            }
            std::vector<double> values;
            for (size_t k = first; k < tokens.size(); ++k) values.push_back(parse_number(tokens[k], where));
            run.raw.set(key, values);
        } else if (word == "scale" || word == "shift" || word == "stretch") {
            need(3);
            double amount = parse_number(tokens.back(), where);
            for (size_t k = 1; k + 1 < tokens.size(); ++k) {
                if (word == "scale") run.raw.scale(tokens[k], amount);
                if (word == "shift") run.raw.shift(tokens[k], amount);
                if (word == "stretch") run.raw.stretch(tokens[k], amount);
            }
        } else if (word == "spread") {
            need(3);
            if (!have_params) throw ParamError(where + ": spread comes before params");
            run.raw.spread(mode_from_name(tokens[1]), parse_number(tokens[2], where));
        } else if (word == "mode") {
            need(2);
            run.mode = mode_from_name(tokens[1]);
        } else if (word == "cycles") {
            need(2);
            run.cycles = parse_count(tokens[1], where);
        } else if (word == "at") {
            need(3);
            Action action{parse_count(tokens[1], where), tokens[2], {}};
            for (size_t k = 3; k < tokens.size(); ++k) {
                const std::string& token = tokens[k];
                bool hex = token.rfind("0x", 0) == 0;
                action.values.push_back(hex ? static_cast<double>(std::stol(token, nullptr, 16)) : parse_number(token, where));
            }
            size_t want = action.kind == "write" ? 2 : 1;
            if (action.kind != "write" && action.kind != "reset" && action.kind != "jump" && action.kind != "drift")
                throw ParamError(where + ": unknown action '" + action.kind + "'");
            if (action.values.size() != want) throw ParamError(where + ": " + action.kind + " takes " + std::to_string(want) + " values");
            run.actions.push_back(action);
        } else if (word == "expect") {
            need(4);
            Check check{tokens[1], tokens[2], {}, number};
            for (size_t k = 3; k < tokens.size(); ++k) check.values.push_back(parse_number(tokens[k], where));
            size_t want = check.op == "in" ? 2 : 1;
            if (check.op != "=" && check.op != "!=" && check.op != "<=" && check.op != ">=" && check.op != "in")
                throw ParamError(where + ": unknown comparison '" + check.op + "'");
            if (check.values.size() != want) throw ParamError(where + ": " + check.op + " takes " + std::to_string(want) + " values");
            run.checks.push_back(check);
        } else {
            throw ParamError(where + ": unknown directive '" + word + "'");
        }
    }
    if (!have_params) throw ParamError(path + ": no params line");
    if (run.checks.empty()) throw ParamError(path + ": no expect line");
    std::stable_sort(run.actions.begin(), run.actions.end(), [](const Action& a, const Action& b) { return a.cycle < b.cycle; });
    return run;
}

// ----------------------------------------------------------------------------
// Runs with the control logic
// ----------------------------------------------------------------------------
Results run_logic(const Params& params, const Case& run, Logic& logic, const std::string& trace) {
    params.require_window();
    const double period = 1 / params.f_ref;

    Loop loop(params, logic);
    loop.vtune_i = 0;
    loop.vtune_p = params.vcm;

    // reset release, then the actions, on reference cycles
    double release = 0;
    double residual = nan, vtune_i_max = 0, rail_margin = nan;
    int preset_before = 0;
    std::map<long, long> reset_ends;
    const double target = params.n_div * params.f_ref;
    std::ostringstream rows;
    loop.on_reference = [&](long cycle) {
        long after = cycle - reset_cycles;
        if (!trace.empty()) {
            const LogicOutputs& out = loop.outputs;
            rows << after << "," << loop.time() * 1e6 << "," << loop.vtune_i << "," << loop.vtune_p << ","
                 << (loop.frequency() - target) / 1e6 << "," << out.band << "," << out.kp << "," << out.ki << ","
                 << out.preset_p << "," << out.preset_i << "," << out.lock << "," << loop.inputs.late << ","
                 << loop.inputs.early << "\n";
        }
        if (loop.outputs.preset_i == 0 && preset_before != 0) residual = loop.frequency() - target;
        preset_before = loop.outputs.preset_i;
        vtune_i_max = std::max(vtune_i_max, loop.vtune_i);
        if (loop.outputs.preset_i == 0 && cycle > reset_cycles) {
            double margin = std::min(loop.vtune_i, params.vdd - loop.vtune_i);
            rail_margin = std::isnan(rail_margin) ? margin : std::min(rail_margin, margin);
        }
        if (cycle == reset_cycles || reset_ends.count(after)) {
            loop.set_rst_n(true);
            release = loop.time();
        }
        // the control register is written once the reset synchroniser has let go
        if (after == 3 && run.mode == Mode::fallback)
            loop.write_register(reg::control, reg::enable | reg::fallback | reg::relock);
        for (const Action& action : run.actions) {
            if (action.cycle != after) continue;
            if (action.kind == "write") {
                loop.write_register(static_cast<int>(action.values[0]), static_cast<int>(action.values[1]));
            } else if (action.kind == "reset") {
                loop.set_rst_n(false);
                reset_ends[after + static_cast<long>(action.values[0])] = 1;
            } else if (action.kind == "jump") {
                loop.jump_reference(cycle + 1, action.values[0] * 1e-12);
            } else if (action.kind == "drift") {
                loop.drift(action.values[0] * 1e12);
            }
        }
    };
    loop.start_reference(2e-9);
    double stop = loop.reference_time(reset_cycles + run.cycles) - period / 4;
    loop.run_until(stop);

    // ------------------------------------------------------------------------
    // Outcome
    // ------------------------------------------------------------------------
    auto errors = cycle_errors(loop.reference_edges, loop.feedback_edges, period);
    if (!trace.empty()) {
        std::ofstream out(trace);
        out << "cycle,t_us,vtune_i,vtune_p,offset_mhz,band,kp,ki,preset_p,preset_i,lock,late,early,error_ps\n";
        std::istringstream lines(rows.str());
        std::string line;
        for (size_t k = 0; std::getline(lines, line) && k < errors.size(); ++k) out << line << "," << errors[k] * 1e12 << "\n";
        if (!out) throw MeasureError(trace + ": cannot write the trace");
    }
    const auto& history = loop.trace;
    auto error_at = [&](double time) {
        auto edge = std::lower_bound(loop.reference_edges.begin(), loop.reference_edges.end(), time);
        return edge == loop.reference_edges.end() ? nan : errors[edge - loop.reference_edges.begin()];
    };

    // lock rises and falls after the last release
    std::vector<double> rises, falls;
    bool loss_seen = false, fail_seen = false;
    for (size_t k = 1; k < history.size(); ++k) {
        if (history[k].first < release) continue;
        const auto& now = history[k].second;
        const auto& before = history[k - 1].second;
        if (now.lock && !before.lock) rises.push_back(history[k].first);
        if (!now.lock && before.lock) falls.push_back(history[k].first);
        loss_seen |= now.loss_of_lock;
        fail_seen |= now.cal_fail;
    }

    // Lock counts from the first cycle with lock asserted and the phase error
    // within 50 ps, so a lock flag raised on a loop still slewing is not timed.
    auto lock_from = [&](double from) {
        for (size_t k = 0; k < loop.reference_edges.size(); ++k) {
            double time = loop.reference_edges[k];
            if (time < from) continue;
            bool locked = false;
            for (auto entry = history.rbegin(); entry != history.rend(); ++entry)
                if (entry->first <= time) {
                    locked = entry->second.lock;
                    break;
                }
            if (locked && std::abs(errors[k]) <= lock_error_limit) return time;
        }
        return nan;
    };
    double lock_time = lock_from(release);

    // ACQUIRE: from the last preset release to the next lock
    double released = nan;
    int ki_acquire = -1;
    for (size_t k = 1; k < history.size(); ++k) {
        const auto& now = history[k].second;
        const auto& before = history[k - 1].second;
        if (now.preset_i == 0 && before.preset_i != 0) released = history[k].first;
        if (now.lock && !before.lock) ki_acquire = before.ki;
    }
    double acquired = nan;
    for (double rise : rises)
        if (rise > released) {
            acquired = rise;
            break;
        }

    std::vector<double> last(errors.end() - std::min(errors.size(), final_window), errors.end());
    double worst = 0, mean = 0;
    for (double error : last) {
        worst = std::max(worst, std::abs(error));
        mean += error / last.size();
    }
    if (std::any_of(last.begin(), last.end(), [](double error) { return std::isnan(error); })) worst = mean = nan;

    const LogicOutputs& end = loop.outputs;
    int status = loop.read_register(reg::status);
    Results results = {
        {"lock", end.lock},
        {"loss_of_lock", end.loss_of_lock},
        {"cal_fail", end.cal_fail},
        {"band", end.band},
        {"mode", end.mode},
        {"kp", end.kp},
        {"ki", end.ki},
        {"state", (status >> 4) & 7},
        {"lock_time_us", (lock_time - release) * 1e6},
        {"lock_error_ps", error_at(lock_time) * 1e12},
        {"lock_rises", static_cast<double>(rises.size())},
        {"lock_falls", static_cast<double>(falls.size())},
        {"loss_seen", loss_seen},
        {"cal_fail_seen", fail_seen},
        {"acquire_us", (acquired - released) * 1e6},
        {"ki_acquire", ki_acquire < 0 ? nan : ki_acquire},
        {"ki_doubled", ki_acquire < 0 ? nan : ki_acquire == std::min(31, 2 * end.ki)},
        {"relock_us", falls.empty() ? nan : (lock_from(falls.front()) - falls.front()) * 1e6},
        {"residual_mhz", residual / 1e6},
        {"residual_size_mhz", std::abs(residual) / 1e6},
        {"vtune_i", loop.vtune_i},
        {"vtune_i_max", vtune_i_max},
        {"rail_margin_v", rail_margin},
        {"vtune_p", loop.vtune_p},
        {"phase_error_ps", worst * 1e12},
        {"phase_mean_ps", mean * 1e12},
        {"run_us", (loop.time() - release) * 1e6},
        {"steps", static_cast<double>(loop.steps)},
    };
    return results;
}

int judge(const Results& results, const std::vector<Check>& checks, std::ostream& out) {
    int failures = 0;
    for (const Check& check : checks) {
        double value = result(results, check.name);
        bool pass = false;
        if (std::isfinite(value)) {
            if (check.op == "=") pass = value == check.values[0];
            if (check.op == "!=") pass = value != check.values[0];
            if (check.op == "<=") pass = value <= check.values[0];
            if (check.op == ">=") pass = value >= check.values[0];
            if (check.op == "in") pass = value >= check.values[0] && value <= check.values[1];
        }
        out << "check " << check.name << " " << check.op;
        for (double bound : check.values) out << " " << bound;
        out << ": " << (pass ? "pass" : "FAIL") << " (" << value << ")\n";
        failures += !pass;
    }
    return failures;
}

// ----------------------------------------------------------------------------
// Runs with fixed codes
// ----------------------------------------------------------------------------
namespace {

struct FixedLoop {
    FixedCodes codes;
    Loop loop;

    FixedLoop(const Params& params, const FixedRun& run)
        : codes([&] {
              LogicOutputs out;
              out.en = true;
              out.rst_div = false;
              out.band = run.point.band;
              out.mode = static_cast<int>(run.point.mode);
              out.kp = run.point.kp;
              out.ki = run.point.ki;
              return out;
          }()),
          loop(params, codes) {
        params.require_band(run.point.mode, run.point.band);
        loop.vtune_i = run.point.vtune_i;
        loop.vtune_p = run.vtune_p;
        loop.bias_ready = true;
        // first feedback edge one period in, the reference moved by the step
        double period = 1 / params.f_ref;
        loop.start_divider(period);
        loop.start_reference(period + run.step_s);
    }
};

}  // namespace

Results run_step(const Params& params, const FixedRun& run) {
    if (run.cycles < 1) throw ParamError("step needs at least one cycle");
    FixedLoop fixed(params, run);
    double period = 1 / params.f_ref;
    fixed.loop.run_until(fixed.loop.reference_time(run.cycles - 1) + period / 2);
    std::vector<double> reference(fixed.loop.reference_edges.begin(), fixed.loop.reference_edges.begin() + run.cycles);
    auto errors = pair_edges(reference, fixed.loop.feedback_edges, period);

    Results results;
    for (long k = 0; k < run.cycles; ++k) results.emplace_back("error_ps_" + std::to_string(k), errors[k] * 1e12);
    results.emplace_back("vtune_i_end", fixed.loop.vtune_i);
    results.emplace_back("vtune_p_end", fixed.loop.vtune_p);
    return results;
}

Results run_spur(const Params& params, const FixedRun& run) {
    const long window = 16;
    if (run.cycles < 4 * window) throw ParamError("spur needs at least 64 cycles");
    FixedLoop fixed(params, run);
    Loop& loop = fixed.loop;
    double period = 1 / params.f_ref;

    // settle, then record a whole number of reference periods
    double start = loop.reference_time(run.cycles - window) + period / 2;
    loop.run_until(start);
    loop.record_frequency = true;
    loop.run_until(start + window * period);
    double deviation = frequency_component(loop.sample_times, loop.sample_hertz, params.f_ref);

    auto errors = cycle_errors(loop.reference_edges, loop.feedback_edges, period);
    double worst = worst_error(errors, window);
    double mean = 0;
    for (long k = 0; k < window; ++k) mean += errors[errors.size() - 1 - k] / window;

    // feedback quadrature over the last whole feedback cycle
    double quadrature = nan;
    if (!loop.fbq_fall.empty()) {
        double last = loop.fbq_fall.back();
        auto before = [&](const std::vector<double>& edges) {
            auto edge = std::upper_bound(edges.begin(), edges.end(), last);
            return edge == edges.begin() ? nan : *(edge - 1);
        };
        quadrature = quadrature_error_deg(before(loop.fbi_rise), before(loop.fbq_rise), before(loop.fbi_fall), last,
                                          period);
    }

    // the delivered clock is the oscillator divided by two, so its deviation halves
    return {
        {"ref_spur_dbc", fm_sideband_dbc(deviation / 2, params.f_ref)},
        {"ref_spur_vco_dbc", fm_sideband_dbc(deviation, params.f_ref)},
        {"ripple_deviation_hz", deviation},
        {"phase_offset_ps", mean * 1e12},
        {"phase_error_ps", worst * 1e12},
        {"fb_quadrature_deg", quadrature},
        {"vtune_i_end", loop.vtune_i},
        {"vtune_p_end", loop.vtune_p},
    };
}

Results run_linear(const Params& params, const OperatingPoint& point) {
    LinearLoop loop = analyse(params, point, true);
    Results results = {
        {"bandwidth_mhz", loop.bandwidth_hz / 1e6},
        {"peaking_db", loop.peaking_db},
        {"crossover_mhz", loop.crossover_hz / 1e6},
        {"phase_margin_deg", loop.phase_margin_deg},
        {"zero_khz", loop.zero_hz / 1e3},
        {"pole_mhz", loop.pole_hz / 1e6},
        {"i_p_ua", loop.i_p * 1e6},
        {"i_i_ua", loop.i_i * 1e6},
        {"k_vp_mhz_per_v", loop.k_vp / 1e6},
        {"k_vi_mhz_per_v", loop.k_vi / 1e6},
        {"static_offset_ps", loop.static_offset_s * 1e12},
        {"jitter_ps", loop.jitter_s * 1e12},
    };
    for (const auto& [name, rms] : loop.jitter_by_source) results.emplace_back("jitter_" + name + "_ps", rms * 1e12);
    return results;
}

}  // namespace pll
