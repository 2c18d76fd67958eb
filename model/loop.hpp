// ----------------------------------------------------------------------------
// loop.hpp             Event-driven loop around the control logic
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <queue>
#include <vector>

#include "params.hpp"

namespace pll {

// ----------------------------------------------------------------------------
// Control logic ports
// ----------------------------------------------------------------------------
struct LogicInputs {
    bool clk_ref = false, rst_n = false;
    bool fbi = false, fbq = false, late = false, early = false;
    bool reg_we = false;
    int reg_addr = 0, reg_wdata = 0;
};

struct LogicOutputs {
    bool en = false, rst_div = true;
    int band = 0, mode = 0, kp = 0, ki = 0, preset_p = 0, preset_i = 0;
    bool lock = false, loss_of_lock = false, cal_fail = false;
    int reg_rdata = 0;

    bool same_drive(const LogicOutputs& other) const;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOutputs eval(const LogicInputs& inputs) = 0;
};

// Codes held from outside, with no logic acting
class FixedCodes : public Logic {
public:
    explicit FixedCodes(const LogicOutputs& codes) : codes_(codes) {}
    LogicOutputs eval(const LogicInputs&) override { return codes_; }

private:
    LogicOutputs codes_;
};

// ----------------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------------
class Loop {
public:
    Loop(const Params& params, Logic& logic);

    // start state, set before the first run
    double vtune_p, vtune_i;
    bool bias_ready = false;
    void start_divider(double first_fbi_rise);
    void start_reference(double first_edge);

    // disturbances
    void jump_reference(long from_cycle, double seconds);
    void drift(double hertz_per_second);
    void set_rst_n(bool level);
    void write_register(int address, int data);
    int read_register(int address);

    void run_until(double t_stop);
    double time() const { return t_; }
    double reference_time(long cycle) const;
    double frequency() const;

    // called after each reference rising edge, with its cycle number
    std::function<void(long)> on_reference;

    // records
    std::vector<double> reference_edges, feedback_edges;
    std::vector<double> fbi_rise, fbq_rise, fbi_fall, fbq_fall;
    std::vector<std::pair<double, LogicOutputs>> trace;
    LogicOutputs outputs;
    LogicInputs inputs;

    // frequency record for the spur measurement
    bool record_frequency = false;
    std::vector<double> sample_times, sample_hertz;

    double step_limit;  // largest integration step
    long steps = 0;

private:
    enum class Kind { ref_rise, ref_fall, pfd_reset, late_sample, early_sample, pump_up, pump_dn, feedback, bias_ready, write_end };

    struct Event {
        double time;
        long order;
        Kind kind;
        int value;
        long generation;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, int value = 0, long generation = 0);
    void process(const Event& event);
    void evaluate_logic();
    void apply_outputs(const LogicOutputs& next);
    void set_up(bool level);
    void set_dn(bool level);

    bool advance(double t_end);
    struct Step {
        double vp, vi, phase_gain, f_start, f_middle, f_end;
    };
    Step integrate(double h) const;
    double node_voltage(double v0, double current, double conductance, double target, double capacitance, double h) const;
    double oscillator(double vi, double vp, double t) const;
    double crossing(const Step& step, double h, double needed) const;
    double drift_offset(double t) const;

    const Params& params_;
    Logic& logic_;
    Mode mode_ = Mode::dual;

    double t_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long order_ = 0;

    // reference
    double ref_start_ = 0;
    long ref_count_ = -1;
    std::map<long, double> jumps_;

    // oscillator and divider
    double phase_ = 0;       // oscillator cycles since the divider started
    double next_edge_ = 0;   // phase of the next divider edge
    int quarter_ = 0;        // 0 fbi rise, 1 fbq rise, 2 fbi fall, 3 fbq fall
    bool divider_on_ = false;
    long divider_generation_ = 0;
    double drift_rate_ = 0, drift_start_ = 0, drift_offset_ = 0;

    // detector and pumps
    bool up_ = false, dn_ = false, reset_pending_ = false;
    bool pump_up_ = false, pump_dn_ = false;
    long bias_generation_ = 0;
    long writes_ = 0;

    Table prop_up_, prop_dn_, int_up_, int_dn_, prop_leak_, int_leak_;
};

}  // namespace pll
