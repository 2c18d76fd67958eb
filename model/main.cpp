// ----------------------------------------------------------------------------
// main.cpp             Command line of the loop model
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include "control.hpp"
#include "scenario.hpp"

using namespace pll;

namespace {

const char* usage =
    "usage: pll_model PARAMS reset  --mode dual|fallback [--cycles N]\n"
    "       pll_model PARAMS step   --mode M --band B --kp K --ki K --vtune-i V [--vtune-p V] --step-ps S --cycles N\n"
    "       pll_model PARAMS linear --mode M --band B --kp K --ki K --vtune-i V\n"
    "       pll_model PARAMS spur   --mode M --band B --kp K --ki K --vtune-i V [--vtune-p V] [--cycles N]\n"
    "       pll_model CASE   case [--trace CSV]\n"
    "       (reset also takes --trace CSV, one row a reference cycle; it stops with missing_band = B\n"
    "        and exit status 3 at the first band without a tuning table)\n";

class Options {
public:
    Options(int argc, char** argv, int first, const std::set<std::string>& known) {
        for (int k = first; k < argc; k += 2) {
            std::string name = argv[k];
            if (name.rfind("--", 0) != 0 || !known.count(name.substr(2)))
                throw ParamError("unknown option '" + name + "'");
            if (k + 1 >= argc) throw ParamError("option " + name + " needs a value");
            if (values_.count(name.substr(2))) throw ParamError("option " + name + " is given twice");
            values_[name.substr(2)] = argv[k + 1];
        }
    }

    std::string text(const std::string& name) const {
        auto found = values_.find(name);
        if (found == values_.end()) throw ParamError("option --" + name + " is required");
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback) const {
        return values_.count(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const { return parse_number(text(name), "--" + name); }

    double number(const std::string& name, double fallback) const {
        return values_.count(name) ? number(name) : fallback;
    }

    long count(const std::string& name, long low, long high) const {
        double value = number(name);
        if (value != std::floor(value) || value < low || value > high)
            throw ParamError("--" + name + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
        return static_cast<long>(value);
    }

    long count(const std::string& name, long low, long high, long fallback) const {
        return values_.count(name) ? count(name, low, high) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
};

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

void print(const Results& results, const std::set<std::string>& estimates = {}) {
    for (const auto& [name, value] : results) {
        char text[64];
        std::snprintf(text, sizeof text, "%.6g", value);
        std::cout << name << " = " << text;
        if (estimates.count(name)) std::cout << "  # estimate from the noise parameters, not a simulated noise run";
        std::cout << "\n";
    }
}

OperatingPoint point_from(const Options& options) {
    OperatingPoint point;
    point.mode = mode_from_name(options.text("mode"));
    point.band = static_cast<int>(options.count("band", 0, 15));
    point.kp = static_cast<int>(options.count("kp", 0, 63));
    point.ki = static_cast<int>(options.count("ki", 0, 31));
    point.vtune_i = options.number("vtune-i");
    return point;
}

int run(int argc, char** argv) {
    if (argc < 3) throw ParamError(usage);
    std::string file = argv[1], scenario = argv[2];

    // ------------------------------------------------------------------------
    // Runs with the control logic
    // ------------------------------------------------------------------------
    if (scenario == "case") {
        Options options(argc, argv, 3, {"trace"});
        Case run = read_case(file);
        Params params(run.raw);
        params.require_all_bands(run.mode);
        auto logic = make_control_logic();
        Results results = run_logic(params, run, *logic, options.text("trace", ""));
        std::cout << "# case " << run.name << ": " << run.title << "\n";
        print(results);
        int failures = judge(results, run.checks, std::cout);
        std::cout << "failures = " << failures << "\n";
        std::cout << "cpu_s = " << cpu_seconds() << "\n";
        return failures ? 1 : 0;
    }

    Params params = Params::read(file);
    std::cout << "# " << params.corner << ", " << scenario << "\n";

    if (scenario == "reset") {
        Options options(argc, argv, 3, {"mode", "cycles", "trace"});
        Case run;
        run.name = "reset";
        run.raw = RawParams::read(file);
        run.mode = mode_from_name(options.text("mode"));
        run.cycles = options.count("cycles", 100, 1000000, 2500);
        auto logic = make_control_logic();
        Results results;
        try {
            results = run_logic(params, run, *logic, options.text("trace", ""));
        } catch (const MissingBand& missing) {
            // the model bench ramps this band and runs again
            std::cout << "missing_band = " << missing.band << "\n";
            std::cerr << "pll_model: " << missing.what() << "\n";
            return 3;
        }
        Results shown;
        for (const char* name : {"lock_time_us", "lock_error_ps", "band", "kp", "ki", "cal_fail", "lock", "phase_error_ps",
                                 "phase_mean_ps", "vtune_i", "lock_rises", "lock_falls", "run_us"})
            shown.emplace_back(name, result(results, name));
        print(shown);
        std::cout << "cpu_s = " << cpu_seconds() << "\n";
        bool locked = std::isfinite(result(results, "lock_time_us")) && result(results, "lock") == 1 &&
                      result(results, "cal_fail") == 0;
        if (!locked) std::cerr << "pll_model: no lock from reset\n";
        return locked ? 0 : 1;
    }

    // ------------------------------------------------------------------------
    // Runs with fixed codes
    // ------------------------------------------------------------------------
    if (scenario == "step" || scenario == "spur") {
        Options options(argc, argv, 3, {"mode", "band", "kp", "ki", "vtune-i", "vtune-p", "step-ps", "cycles"});
        FixedRun run;
        run.point = point_from(options);
        run.vtune_p = options.number("vtune-p", params.vcm);
        if (scenario == "step") {
            run.step_s = options.number("step-ps") * 1e-12;
            run.cycles = options.count("cycles", 1, 100000);
            print(run_step(params, run));
        } else {
            run.cycles = options.count("cycles", 64, 1000000, 4000);
            print(run_spur(params, run));
        }
        std::cout << "cpu_s = " << cpu_seconds() << "\n";
        return 0;
    }

    if (scenario == "linear") {
        Options options(argc, argv, 3, {"mode", "band", "kp", "ki", "vtune-i"});
        Results results = run_linear(params, point_from(options));
        std::set<std::string> estimates;
        for (const auto& entry : results)
            if (entry.first.rfind("jitter", 0) == 0) estimates.insert(entry.first);
        print(results, estimates);
        std::cout << "cpu_s = " << cpu_seconds() << "\n";
        return 0;
    }

    throw ParamError("unknown scenario '" + scenario + "'\n" + usage);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "pll_model: " << error.what() << "\n";
        return 2;
    }
}
