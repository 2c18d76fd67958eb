// ----------------------------------------------------------------------------
// params.hpp           Loop parameters measured by the block benches
// ----------------------------------------------------------------------------
//
// Parameter file format
//
// One entry a line, NAME VALUE [VALUE ...], in SI units (V, A, s, Hz, F, ohm,
// degrees Celsius). A # starts a comment that runs to the end of the line.
// An unknown name, a repeated entry, a missing required entry, a wrong count
// of values or a number that does not parse stops the model.
//
// Required by every scenario:
//
//   corner         TEXT        corner name, for the output only
//   vdd            V
//   temp           C
//   f_ref          Hz          reference frequency
//   n_div          count       feedback division ratio, a multiple of 4
//   r_p            ohm         proportional filter resistor to vcm
//   c_p            F           proportional node capacitance, varactor included
//   c_i            F           integral capacitor
//   vcm v_lo v_mid v_hi vp_lo vp_hi   V   preset levels
//   preset_settle  s           time constant of a preset on vtune_i
//   startup        s           bias start-up time after en
//   pfd_reset      s           detector reset pulse
//   div_delay      s           oscillator phase crossing to fbi at the detector
//   cp_v           V ...       pump output voltages of the current tables
//   cp_prop_up B   A ...       proportional pump, bit B (0 to 5), at each cp_v
//   cp_prop_dn B   A ...
//   cp_int_up B    A ...       integral pump, bit B (0 to 4), at each cp_v
//   cp_int_dn B    A ...
//
// Required by the scenarios that use them:
//
//   tune_v             V ...        vtune_i points of the tuning tables
//   tune_dual B        Hz ...       band B (0 to 15) at each tune_v, vtune_p at vcm
//   tune_fallback B    Hz ...
//   tune_p_v           V ...        vtune_p points
//   tune_p_dual B      Hz ...       band B at each tune_p_v, vtune_i at v_mid
//   tune_p_fallback B  Hz ...
//   pfd_window         s            late and early window, for the logic's lock detector
//   vco_pn_dual        dBc/Hz Hz    phase noise at 1 MHz, 1/f^3 corner
//   vco_pn_fallback    dBc/Hz Hz
//   cp_prop_noise      A^2/Hz Hz    output noise with up and down on, trimmed
//   cp_int_noise       A^2/Hz Hz    code, and its flicker corner
//   bias_noise         1/Hz Hz      relative pump reference noise, flicker corner
//   div_noise          dBc/Hz       floor of the feedback divider at f_ref
//   out_noise          dBc/Hz       floor of the output path at 2 GHz
//
// Optional:
//
//   pfd_delay          s            detector edge to pump switching
//   cp_prop_leak       A ...        into the node at each cp_v
//   cp_int_leak        A ...
//   preset_settle_p    s            time constant of a preset on vtune_p
//
// The reset and case scenarios, which run the control logic, need pfd_window;
// without it the late and early flags are never sampled. A case scenario
// needs every band of its mode, and the step, spur and
// linear scenarios the band they run. A reset scenario needs only the bands
// that its calibration enters: at the first band without a table it stops
// with MissingBand, which the command line reports as "missing_band = B" and
// exit status 3, so that the model bench ramps that band and runs again. The
// proportional table of band B is moved to band b by the ratio
// (f_b / f_B)^3, with f the integral table at v_mid, because the tank
// frequency goes as C^-1/2. R_p is switched out while a vtune_p preset is
// asserted. Without preset_settle_p, that preset has the same source
// resistance as the vtune_i preset.

#pragma once

#include <array>
#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace pll {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Piecewise-linear table, flat beyond its ends
// ----------------------------------------------------------------------------
class Table {
public:
    Table() = default;
    Table(std::vector<double> x, std::vector<double> y);

    double at(double x) const;
    double slope(double x, double half_width) const;

private:
    std::vector<double> x_, y_;
};

enum class Mode { dual = 0, fallback = 1 };

const char* mode_name(Mode mode);
Mode mode_from_name(const std::string& name);

// A run entered a band whose tuning table the file does not give
class MissingBand : public ParamError {
public:
    MissingBand(const std::string& origin, Mode mode, int band);

    Mode mode;
    int band;
};

// ----------------------------------------------------------------------------
// Entries as read, before they are checked
// ----------------------------------------------------------------------------
// A per-bit or per-band entry is keyed "name B". Case files edit these
// entries before the parameters are built.
struct RawParams {
    std::string corner;
    std::map<std::string, std::vector<double>> entries;
    std::string origin;

    static RawParams parse(std::istream& in, const std::string& origin);
    static RawParams read(const std::string& path);

    static bool is_row(const std::string& name);
    void set(const std::string& key, const std::vector<double>& values);
    void scale(const std::string& name, double factor);
    void shift(const std::string& name, double offset);
    void stretch(const std::string& name, double factor);
    void spread(Mode mode, double factor);
};

struct Noise {
    double level = 0;
    double corner = 0;
};

// ----------------------------------------------------------------------------
// Checked parameters
// ----------------------------------------------------------------------------
class Params {
public:
    explicit Params(const RawParams& raw);

    static Params read(const std::string& path) { return Params(RawParams::read(path)); }

    std::string corner;
    double vdd = 0, temp = 0, f_ref = 0;
    int n_div = 0;
    double r_p = 0, c_p = 0, c_i = 0;
    double vcm = 0, v_lo = 0, v_mid = 0, v_hi = 0, vp_lo = 0, vp_hi = 0;
    double preset_settle = 0, preset_settle_p = 0, startup = 0;
    double pfd_reset = 0, pfd_window = 0, pfd_delay = 0, div_delay = 0;

    std::vector<double> cp_v;
    std::array<std::vector<double>, 6> cp_prop_up, cp_prop_dn;
    std::array<std::vector<double>, 5> cp_int_up, cp_int_dn;
    std::vector<double> cp_prop_leak, cp_int_leak;

    // Pump current for a whole code, up and down, as a table over cp_v
    Table prop_up(int code) const;
    Table prop_dn(int code) const;
    Table int_up(int code) const;
    Table int_dn(int code) const;
    Table prop_leak() const;
    Table int_leak() const;

    // Tuning, present only where the file gives it
    bool has_band(Mode mode, int band) const;
    bool has_proportional(Mode mode) const;
    void require_band(Mode mode, int band) const;
    void require_all_bands(Mode mode) const;
    void require_window() const;
    void require_noise(Mode mode) const;

    double frequency(Mode mode, int band, double vtune_i, double vtune_p) const;
    double integral_gain(Mode mode, int band, double vtune_i) const;
    double proportional_gain(Mode mode, int band, double vtune_i) const;

    std::map<std::string, Noise> noise;
    std::map<std::string, double> floors;

private:
    double proportional_offset(Mode mode, int band, double vtune_i, double vtune_p) const;
    const Table& tuning(Mode mode, int band) const;

    std::array<std::map<int, Table>, 2> tune_;
    std::array<std::map<int, Table>, 2> tune_p_;
    std::vector<double> tune_v_, tune_p_v_;
    std::string origin_;
};

double parse_number(const std::string& token, const std::string& where);

}  // namespace pll
