// ----------------------------------------------------------------------------
// scenario.hpp         Scenarios of the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

#include "linear.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace pll {

// Printed results, in order
using Results = std::vector<std::pair<std::string, double>>;

double result(const Results& results, const std::string& name);

// ----------------------------------------------------------------------------
// Register map of pll_ctrl
// ----------------------------------------------------------------------------
namespace reg {
constexpr int control = 0, band = 1, kp = 2, ki = 3, status = 4;
constexpr int enable = 0x01, fallback = 0x02, relock = 0x04, start = 0x08, clear = 0x10;
constexpr int override_enable = 0x80;
}  // namespace reg

// ----------------------------------------------------------------------------
// Runs with the control logic
// ----------------------------------------------------------------------------
// Case file format, one directive a line, # to the end of a line a comment,
// the first line a comment naming where the figures come from:
//
//   params   FILE                  parameter file, relative to the case file
//   set      NAME [B] VALUE ...    replace an entry (corner takes a word)
//   scale    NAME ... FACTOR       multiply every value of the entries
//   shift    NAME ... OFFSET       add to every value of the entries
//   stretch  NAME ... FACTOR       tuning gain about v_mid (tune_*) or vcm (tune_p_*)
//   spread   MODE FACTOR           band spacing about n_div * f_ref
//   mode     dual | fallback       written to the control register after reset
//   cycles   N                     reference cycles after the reset release
//   at C write ADDR DATA           register write at cycle C (DATA may be 0x..)
//   at C reset N                   rst_n low for N cycles
//   at C jump PS                   reference phase jump, later edges
//   at C drift MHZ_PER_US          oscillator frequency ramp from cycle C
//   expect NAME OP VALUE           OP is =, !=, <=, >=, or in with two bounds
//
// Cycles count from the reset release. An outcome that could not be measured
// is NaN and fails every comparison.
struct Action {
    long cycle;  // reference cycles after the reset release
    std::string kind;
    std::vector<double> values;
};

struct Check {
    std::string name, op;
    std::vector<double> values;
    int line;
};

struct Case {
    std::string name, title;
    RawParams raw;
    Mode mode = Mode::dual;
    long cycles = 2500;
    std::vector<Action> actions;
    std::vector<Check> checks;
};

Case read_case(const std::string& path);
Case parse_case(std::istream& in, const std::string& path);

// Reset release is reference cycle 4 of the run
constexpr long reset_cycles = 4;

// With a trace path, one CSV row a reference cycle is written there
Results run_logic(const Params& params, const Case& run, Logic& logic, const std::string& trace = "");

// One line a check, "check NAME OP VALUE: pass (value)"; returns the failures
int judge(const Results& results, const std::vector<Check>& checks, std::ostream& out);

// ----------------------------------------------------------------------------
// Runs with fixed codes
// ----------------------------------------------------------------------------
struct FixedRun {
    OperatingPoint point;
    double vtune_p = 0;
    double step_s = 0;
    long cycles = 10;
};

Results run_step(const Params& params, const FixedRun& run);
Results run_spur(const Params& params, const FixedRun& run);
Results run_linear(const Params& params, const OperatingPoint& point);

// Detector phase error of each reference edge, NaN with no feedback edge
// within half a period
std::vector<double> cycle_errors(const std::vector<double>& reference, const std::vector<double>& feedback, double period);

}  // namespace pll
