// ----------------------------------------------------------------------------
// loop.cpp             Event-driven loop around the control logic
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

bool LogicOutputs::same_drive(const LogicOutputs& other) const {
    return en == other.en && rst_div == other.rst_div && band == other.band && mode == other.mode && kp == other.kp &&
           ki == other.ki && preset_p == other.preset_p && preset_i == other.preset_i && lock == other.lock &&
           loss_of_lock == other.loss_of_lock && cal_fail == other.cal_fail;
}

// The codes that the logic presents at construction are taken as they are,
// without scheduling a bias start or a divider start. A run with fixed codes
// sets bias_ready and calls start_divider itself.
Loop::Loop(const Params& params, Logic& logic)
    : vtune_p(params.vcm), vtune_i(0), step_limit(1 / (64 * params.f_ref)), params_(params), logic_(logic) {
    outputs = logic_.eval(inputs);
    mode_ = outputs.mode ? Mode::fallback : Mode::dual;
    prop_up_ = params_.prop_up(outputs.kp);
    prop_dn_ = params_.prop_dn(outputs.kp);
    int_up_ = params_.int_up(outputs.ki);
    int_dn_ = params_.int_dn(outputs.ki);
    prop_leak_ = params_.prop_leak();
    int_leak_ = params_.int_leak();
    trace.emplace_back(0.0, outputs);
}

// ----------------------------------------------------------------------------
// Set-up and disturbances
// ----------------------------------------------------------------------------
void Loop::start_reference(double first_edge) {
    ref_start_ = first_edge;
    schedule(reference_time(0), Kind::ref_rise);
}

void Loop::start_divider(double first_fbi_rise) {
    double lead = first_fbi_rise - params_.div_delay - t_;
    double f = oscillator(vtune_i, vtune_p, t_);
    if (!(lead > 0) || !(f > 0)) throw std::runtime_error("divider start needs a running oscillator and a later first edge");
    divider_on_ = true;
    ++divider_generation_;
    quarter_ = 0;
    next_edge_ = params_.n_div / 4.0;
    phase_ = next_edge_ - f * lead;
    inputs.fbi = inputs.fbq = false;
}

double Loop::reference_time(long cycle) const {
    double time = ref_start_ + cycle / params_.f_ref;
    for (const auto& [from, offset] : jumps_)
        if (cycle >= from) time += offset;
    return time;
}

void Loop::jump_reference(long from_cycle, double seconds) {
    if (from_cycle <= ref_count_) throw std::runtime_error("a reference jump must lie in the future");
    jumps_[from_cycle] += seconds;
}

void Loop::drift(double hertz_per_second) {
    drift_offset_ = drift_offset(t_);
    drift_start_ = t_;
    drift_rate_ = hertz_per_second;
}

double Loop::drift_offset(double t) const { return drift_offset_ + drift_rate_ * std::max(0.0, t - drift_start_); }

void Loop::set_rst_n(bool level) {
    inputs.rst_n = level;
    evaluate_logic();
}

void Loop::write_register(int address, int data) {
    inputs.reg_we = true;
    inputs.reg_addr = address;
    inputs.reg_wdata = data;
    evaluate_logic();
    schedule(reference_time(ref_count_ + 1) + 0.25 / params_.f_ref, Kind::write_end, 0, ++writes_);
}

int Loop::read_register(int address) {
    inputs.reg_addr = address;
    evaluate_logic();
    return outputs.reg_rdata;
}

// ----------------------------------------------------------------------------
// Events
// ----------------------------------------------------------------------------
void Loop::schedule(double time, Kind kind, int value, long generation) {
    events_.push(Event{time, order_++, kind, value, generation});
}

void Loop::set_up(bool level) {
    if (level && up_) return;
    up_ = level;
    schedule(t_ + params_.pfd_delay, Kind::pump_up, level);
    if (up_ && dn_ && !reset_pending_) {
        reset_pending_ = true;
        schedule(t_ + params_.pfd_reset, Kind::pfd_reset);
    }
}

void Loop::set_dn(bool level) {
    if (level && dn_) return;
    dn_ = level;
    schedule(t_ + params_.pfd_delay, Kind::pump_dn, level);
    if (up_ && dn_ && !reset_pending_) {
        reset_pending_ = true;
        schedule(t_ + params_.pfd_reset, Kind::pfd_reset);
    }
}

void Loop::process(const Event& event) {
    const double period = 1 / params_.f_ref;
    switch (event.kind) {
        case Kind::ref_rise: {
            ++ref_count_;
            reference_edges.push_back(t_);
            inputs.clk_ref = true;
            set_up(true);
            if (params_.pfd_window > 0) schedule(t_ + params_.pfd_window, Kind::late_sample);
            schedule(t_ + period / 2, Kind::ref_fall);
            evaluate_logic();
            if (on_reference) on_reference(ref_count_);
            double next = reference_time(ref_count_ + 1);
            if (!(next > t_ + period / 4)) throw std::runtime_error("reference edges out of order after a jump");
            schedule(next, Kind::ref_rise);
            break;
        }
        case Kind::ref_fall:
            inputs.clk_ref = false;
            evaluate_logic();
            break;
        case Kind::pfd_reset:
            reset_pending_ = false;
            set_up(false);
            set_dn(false);
            break;
        case Kind::late_sample:
            if (inputs.late != !dn_) {
                inputs.late = !dn_;
                evaluate_logic();
            }
            break;
        case Kind::early_sample:
            if (inputs.early != !up_) {
                inputs.early = !up_;
                evaluate_logic();
            }
            break;
        case Kind::pump_up:
            pump_up_ = event.value;
            break;
        case Kind::pump_dn:
            pump_dn_ = event.value;
            break;
        case Kind::feedback:
            if (event.generation != divider_generation_) break;
            switch (event.value) {
                case 0:
                    inputs.fbi = true;
                    fbi_rise.push_back(t_);
                    feedback_edges.push_back(t_);
                    set_dn(true);
                    if (params_.pfd_window > 0) schedule(t_ + params_.pfd_window, Kind::early_sample);
                    break;
                case 1: inputs.fbq = true; fbq_rise.push_back(t_); break;
                case 2: inputs.fbi = false; fbi_fall.push_back(t_); break;
                default: inputs.fbq = false; fbq_fall.push_back(t_); break;
            }
            evaluate_logic();
            break;
        case Kind::bias_ready:
            if (event.generation == bias_generation_ && outputs.en) bias_ready = true;
            break;
        case Kind::write_end:
            if (event.generation != writes_) break;
            inputs.reg_we = false;
            evaluate_logic();
            break;
    }
}

// The logic is evaluated again when its outputs change its own inputs, as a
// divider reset does to fbi and fbq.
void Loop::evaluate_logic() {
    for (int pass = 0; pass < 4; ++pass) {
        bool fbi = inputs.fbi, fbq = inputs.fbq;
        apply_outputs(logic_.eval(inputs));
        if (fbi == inputs.fbi && fbq == inputs.fbq) return;
    }
    throw std::runtime_error("logic outputs do not settle");
}

void Loop::apply_outputs(const LogicOutputs& next) {
    // bias start-up
    if (next.en && !outputs.en) {
        ++bias_generation_;
        schedule(t_ + params_.startup, Kind::bias_ready, 0, bias_generation_);
    }
    if (!next.en && outputs.en) {
        ++bias_generation_;
        bias_ready = false;
    }

    // divider reset
    if (next.rst_div && !outputs.rst_div) {
        divider_on_ = false;
        ++divider_generation_;
        inputs.fbi = inputs.fbq = false;
    }
    if (!next.rst_div && outputs.rst_div) {
        divider_on_ = true;
        ++divider_generation_;
        phase_ = 0;
        quarter_ = 0;
        next_edge_ = params_.n_div / 4.0;
    }

    // pump codes
    if (next.kp != outputs.kp) {
        prop_up_ = params_.prop_up(next.kp);
        prop_dn_ = params_.prop_dn(next.kp);
    }
    if (next.ki != outputs.ki) {
        int_up_ = params_.int_up(next.ki);
        int_dn_ = params_.int_dn(next.ki);
    }
    mode_ = next.mode ? Mode::fallback : Mode::dual;

    bool changed = !next.same_drive(outputs);
    outputs = next;
    if (changed) trace.emplace_back(t_, outputs);
}

// ----------------------------------------------------------------------------
// Filter and oscillator
// ----------------------------------------------------------------------------
double Loop::oscillator(double vi, double vp, double t) const {
    if (!bias_ready) return 0;
    return params_.frequency(mode_, outputs.band, vi, vp) + drift_offset(t);
}

// Closed form of C dV/dt = I + g (V_target - V) with I held over the step
double Loop::node_voltage(double v0, double current, double conductance, double target, double capacitance,
                          double h) const {
    double v;
    if (conductance > 0) {
        double settled = target + current / conductance;
        v = settled + (v0 - settled) * std::exp(-conductance * h / capacitance);
    } else {
        v = v0 + current * h / capacitance;
    }
    return std::clamp(v, 0.0, params_.vdd);
}

// The pump currents depend on the node voltage through the tables, so they
// are taken at the step's midpoint voltage from a first, predicted step.
Loop::Step Loop::integrate(double h) const {
    const Params& p = params_;
    auto level = [](int code, double low, double middle, double high) {
        return code == 1 ? low : code == 2 ? middle : high;
    };

    // The ladder stays powered with en low, so the presets act before the
    // bias is ready. R_p is switched out while preset_p is asserted.
    double g_p = 1 / p.r_p, target_p = p.vcm;
    if (outputs.preset_p) {
        g_p = p.preset_settle_p > 0 ? p.c_p / p.preset_settle_p : p.c_i / p.preset_settle;
        target_p = level(outputs.preset_p, p.vp_lo, p.vcm, p.vp_hi);
    }
    double g_i = 0, target_i = 0;
    if (outputs.preset_i) {
        g_i = p.c_i / p.preset_settle;
        target_i = level(outputs.preset_i, p.v_lo, p.v_mid, p.v_hi);
    }

    auto prop_current = [&](double v) {
        double current = prop_leak_.at(v);
        if (bias_ready) current += (pump_up_ ? prop_up_.at(v) : 0) - (pump_dn_ ? prop_dn_.at(v) : 0);
        return current;
    };
    auto int_current = [&](double v) {
        double current = int_leak_.at(v);
        if (bias_ready) current += (pump_up_ ? int_up_.at(v) : 0) - (pump_dn_ ? int_dn_.at(v) : 0);
        return current;
    };

    double guess_p = node_voltage(vtune_p, prop_current(vtune_p), g_p, target_p, p.c_p, h);
    double guess_i = node_voltage(vtune_i, int_current(vtune_i), g_i, target_i, p.c_i, h);
    double current_p = prop_current(0.5 * (vtune_p + guess_p));
    double current_i = int_current(0.5 * (vtune_i + guess_i));

    Step step;
    step.vp = node_voltage(vtune_p, current_p, g_p, target_p, p.c_p, h);
    step.vi = node_voltage(vtune_i, current_i, g_i, target_i, p.c_i, h);
    double middle_p = node_voltage(vtune_p, current_p, g_p, target_p, p.c_p, h / 2);
    double middle_i = node_voltage(vtune_i, current_i, g_i, target_i, p.c_i, h / 2);
    step.f_start = oscillator(vtune_i, vtune_p, t_);
    step.f_middle = oscillator(middle_i, middle_p, t_ + h / 2);
    step.f_end = oscillator(step.vi, step.vp, t_ + h);
    step.phase_gain = h / 6 * (step.f_start + 4 * step.f_middle + step.f_end);
    return step;
}

// Time within a step at which the phase has grown by needed cycles, on the
// quadratic through the step's three frequencies
double Loop::crossing(const Step& step, double h, double needed) const {
    double b = (-3 * step.f_start + 4 * step.f_middle - step.f_end) / h;
    double c = 2 * (step.f_start - 2 * step.f_middle + step.f_end) / (h * h);
    auto phase = [&](double s) { return step.f_start * s + b * s * s / 2 + c * s * s * s / 3; };
    double low = 0, high = h;
    for (int k = 0; k < 60; ++k) {
        double middle = 0.5 * (low + high);
        (phase(middle) < needed ? low : high) = middle;
    }
    return high;
}

bool Loop::advance(double t_end) {
    while (t_ < t_end) {
        double h = std::min(step_limit, t_end - t_);
        bool last = h == t_end - t_;
        Step step = integrate(h);
        bool edge = divider_on_ && bias_ready && phase_ + step.phase_gain >= next_edge_;
        if (edge) {
            double s = crossing(step, h, next_edge_ - phase_);
            if (s < h) {
                h = s;
                last = false;
                step = integrate(h);
            }
        }

        vtune_p = step.vp;
        vtune_i = step.vi;
        if (record_frequency) {
            // steps shorter than the time resolution add no sample
            auto sample = [&](double time, double hertz) {
                if (!sample_times.empty() && !(time > sample_times.back())) return;
                sample_times.push_back(time);
                sample_hertz.push_back(hertz);
            };
            sample(t_, step.f_start);
            sample(t_ + h / 2, step.f_middle);
            sample(last ? t_end : t_ + h, step.f_end);
        }
        t_ = last ? t_end : t_ + h;
        ++steps;

        if (edge) {
            phase_ = next_edge_;
            schedule(t_ + params_.div_delay, Kind::feedback, quarter_, divider_generation_);
            quarter_ = (quarter_ + 1) % 4;
            next_edge_ += params_.n_div / 4.0;
            return true;
        }
        phase_ += step.phase_gain;
    }
    return false;
}

double Loop::frequency() const { return oscillator(vtune_i, vtune_p, t_); }

void Loop::run_until(double t_stop) {
    while (true) {
        double next = events_.empty() ? t_stop : std::min(events_.top().time, t_stop);
        if (next < t_) next = t_;
        if (advance(next)) continue;
        while (!events_.empty() && events_.top().time <= t_) {
            Event event = events_.top();
            events_.pop();
            process(event);
        }
        if (t_ >= t_stop && (events_.empty() || events_.top().time > t_stop)) return;
    }
}

}  // namespace pll
