// ----------------------------------------------------------------------------
// params.cpp           Parameter file reader and tuning tables
// ----------------------------------------------------------------------------
#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace pll {

// ----------------------------------------------------------------------------
// Entry names
// ----------------------------------------------------------------------------
namespace {

enum class Kind { scalar, list, row, pair };

struct Entry {
    Kind kind;
    int rows;           // index range of a row family
    const char* length;  // list whose length a row or list must match
};

const std::map<std::string, Entry>& schema() {
    static const std::map<std::string, Entry> names = {
        {"vdd", {Kind::scalar, 0, nullptr}},
        {"temp", {Kind::scalar, 0, nullptr}},
        {"f_ref", {Kind::scalar, 0, nullptr}},
        {"n_div", {Kind::scalar, 0, nullptr}},
        {"r_p", {Kind::scalar, 0, nullptr}},
        {"c_p", {Kind::scalar, 0, nullptr}},
        {"c_i", {Kind::scalar, 0, nullptr}},
        {"vcm", {Kind::scalar, 0, nullptr}},
        {"v_lo", {Kind::scalar, 0, nullptr}},
        {"v_mid", {Kind::scalar, 0, nullptr}},
        {"v_hi", {Kind::scalar, 0, nullptr}},
        {"vp_lo", {Kind::scalar, 0, nullptr}},
        {"vp_hi", {Kind::scalar, 0, nullptr}},
        {"preset_settle", {Kind::scalar, 0, nullptr}},
        {"preset_settle_p", {Kind::scalar, 0, nullptr}},
        {"startup", {Kind::scalar, 0, nullptr}},
        {"pfd_reset", {Kind::scalar, 0, nullptr}},
        {"pfd_window", {Kind::scalar, 0, nullptr}},
        {"pfd_delay", {Kind::scalar, 0, nullptr}},
        {"div_delay", {Kind::scalar, 0, nullptr}},
        {"div_noise", {Kind::scalar, 0, nullptr}},
        {"out_noise", {Kind::scalar, 0, nullptr}},
        {"cp_v", {Kind::list, 0, nullptr}},
        {"cp_prop_leak", {Kind::list, 0, "cp_v"}},
        {"cp_int_leak", {Kind::list, 0, "cp_v"}},
        {"tune_v", {Kind::list, 0, nullptr}},
        {"tune_p_v", {Kind::list, 0, nullptr}},
        {"cp_prop_up", {Kind::row, 6, "cp_v"}},
        {"cp_prop_dn", {Kind::row, 6, "cp_v"}},
        {"cp_int_up", {Kind::row, 5, "cp_v"}},
        {"cp_int_dn", {Kind::row, 5, "cp_v"}},
        {"tune_dual", {Kind::row, 16, "tune_v"}},
        {"tune_fallback", {Kind::row, 16, "tune_v"}},
        {"tune_p_dual", {Kind::row, 16, "tune_p_v"}},
        {"tune_p_fallback", {Kind::row, 16, "tune_p_v"}},
        {"vco_pn_dual", {Kind::pair, 0, nullptr}},
        {"vco_pn_fallback", {Kind::pair, 0, nullptr}},
        {"cp_prop_noise", {Kind::pair, 0, nullptr}},
        {"cp_int_noise", {Kind::pair, 0, nullptr}},
        {"bias_noise", {Kind::pair, 0, nullptr}},
    };
    return names;
}

const std::vector<std::string> required = {
    "vdd", "temp", "f_ref", "n_div", "r_p", "c_p", "c_i", "vcm", "v_lo", "v_mid", "v_hi", "vp_lo", "vp_hi",
    "preset_settle", "startup", "pfd_reset", "div_delay", "cp_v",
};

std::string family(const std::string& key) { return key.substr(0, key.find(' ')); }

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;) tokens.push_back(token);
    return tokens;
}

int parse_index(const std::string& token, int rows, const std::string& where) {
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(token.c_str(), &end, 10);
    if (token.empty() || *end != '\0' || errno != 0 || value < 0 || value >= rows)
        throw ParamError(where + ": index '" + token + "' is not an integer from 0 to " + std::to_string(rows - 1));
    return static_cast<int>(value);
}

void check_rising(const std::vector<double>& values, const std::string& name, const std::string& origin) {
    if (values.size() < 2) throw ParamError(origin + ": " + name + " needs at least two values");
    for (size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) throw ParamError(origin + ": " + name + " must rise strictly");
}

}  // namespace

double parse_number(const std::string& token, const std::string& where) {
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParamError(where + ": '" + token + "' is not a number");
    return value;
}

const char* mode_name(Mode mode) { return mode == Mode::dual ? "dual" : "fallback"; }

Mode mode_from_name(const std::string& name) {
    if (name == "dual") return Mode::dual;
    if (name == "fallback") return Mode::fallback;
    throw ParamError("mode '" + name + "' is neither dual nor fallback");
}

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------
Table::Table(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    if (x_.size() != y_.size() || x_.size() < 2) throw ParamError("a table needs two or more points");
}

double Table::at(double x) const {
    if (x <= x_.front()) return y_.front();
    if (x >= x_.back()) return y_.back();
    size_t k = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin();
    double share = (x - x_[k - 1]) / (x_[k] - x_[k - 1]);
    return y_[k - 1] + share * (y_[k] - y_[k - 1]);
}

double Table::slope(double x, double half_width) const {
    return (at(x + half_width) - at(x - half_width)) / (2 * half_width);
}

// ----------------------------------------------------------------------------
// Raw entries
// ----------------------------------------------------------------------------
RawParams RawParams::parse(std::istream& in, const std::string& origin) {
    RawParams raw;
    raw.origin = origin;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        auto tokens = split(line);
        if (tokens.empty()) continue;
        std::string where = origin + ":" + std::to_string(number);
        const std::string& name = tokens[0];

        if (name == "corner") {
            if (tokens.size() != 2) throw ParamError(where + ": corner takes one word");
            if (!raw.corner.empty()) throw ParamError(where + ": corner is given twice");
            raw.corner = tokens[1];
            continue;
        }
        auto entry = schema().find(name);
        if (entry == schema().end()) throw ParamError(where + ": unknown name '" + name + "'");

        std::string key = name;
        size_t first = 1;
        if (entry->second.kind == Kind::row) {
            if (tokens.size() < 2) throw ParamError(where + ": " + name + " needs an index and values");
            key += " " + std::to_string(parse_index(tokens[1], entry->second.rows, where));
            first = 2;
        }
        if (raw.entries.count(key)) throw ParamError(where + ": " + key + " is given twice");
        std::vector<double> values;
        for (size_t k = first; k < tokens.size(); ++k) values.push_back(parse_number(tokens[k], where));
        if (values.empty()) throw ParamError(where + ": " + key + " has no value");
        raw.entries[key] = values;
    }
    if (in.bad()) throw ParamError(origin + ": read error");
    return raw;
}

RawParams RawParams::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ParamError(path + ": cannot open");
    return parse(in, path);
}

bool RawParams::is_row(const std::string& name) {
    auto entry = schema().find(name);
    return entry != schema().end() && entry->second.kind == Kind::row;
}

void RawParams::set(const std::string& key, const std::vector<double>& values) {
    auto entry = schema().find(family(key));
    if (entry == schema().end()) throw ParamError(origin + ": cannot set unknown name '" + key + "'");
    if ((entry->second.kind == Kind::row) != (key.find(' ') != std::string::npos))
        throw ParamError(origin + ": '" + key + "' needs an index exactly when it is a row");
    entries[key] = values;
}

void RawParams::scale(const std::string& name, double factor) {
    bool found = false;
    for (auto& [key, values] : entries)
        if (family(key) == name) {
            for (double& value : values) value *= factor;
            found = true;
        }
    if (!found) throw ParamError(origin + ": nothing to scale under '" + name + "'");
}

void RawParams::shift(const std::string& name, double offset) {
    bool found = false;
    for (auto& [key, values] : entries)
        if (family(key) == name) {
            for (double& value : values) value += offset;
            found = true;
        }
    if (!found) throw ParamError(origin + ": nothing to shift under '" + name + "'");
}

// Tuning gain scaled about v_mid (tune_dual, tune_fallback) or vcm (tune_p_*)
void RawParams::stretch(const std::string& name, double factor) {
    bool proportional = name.rfind("tune_p_", 0) == 0;
    if (name.rfind("tune_", 0) != 0 || !RawParams::is_row(name)) throw ParamError(origin + ": only a tuning table can be stretched");
    const char* axis = proportional ? "tune_p_v" : "tune_v";
    const char* centre = proportional ? "vcm" : "v_mid";
    if (!entries.count(axis) || !entries.count(centre)) throw ParamError(origin + ": stretch needs " + axis + " and " + centre);
    bool found = false;
    for (auto& [key, values] : entries) {
        if (family(key) != name) continue;
        double middle = Table(entries.at(axis), values).at(entries.at(centre)[0]);
        for (double& value : values) value = middle + factor * (value - middle);
        found = true;
    }
    if (!found) throw ParamError(origin + ": nothing to stretch under '" + name + "'");
}

// Band spacing of one mode scaled about n_div * f_ref, each band's curves
// moved as a whole
void RawParams::spread(Mode mode, double factor) {
    std::string integral = std::string("tune_") + mode_name(mode);
    std::string proportional = std::string("tune_p_") + mode_name(mode);
    for (const char* name : {"tune_v", "v_mid", "n_div", "f_ref"})
        if (!entries.count(name)) throw ParamError(origin + ": spread needs " + name);
    double target = entries.at("n_div")[0] * entries.at("f_ref")[0];
    bool found = false;
    for (int band = 0; band < 16; ++band) {
        auto row = entries.find(integral + " " + std::to_string(band));
        if (row == entries.end()) continue;
        double middle = Table(entries.at("tune_v"), row->second).at(entries.at("v_mid")[0]);
        double offset = (factor - 1) * (middle - target);
        for (double& value : row->second) value += offset;
        auto partner = entries.find(proportional + " " + std::to_string(band));
        if (partner != entries.end())
            for (double& value : partner->second) value += offset;
        found = true;
    }
    if (!found) throw ParamError(origin + ": no " + integral + " rows to spread");
}

// ----------------------------------------------------------------------------
// Checked parameters
// ----------------------------------------------------------------------------
Params::Params(const RawParams& raw) : origin_(raw.origin) {
    const std::string& where = raw.origin;
    if (raw.corner.empty()) throw ParamError(where + ": missing entry 'corner'");
    corner = raw.corner;
    for (const auto& name : required)
        if (!raw.entries.count(name)) throw ParamError(where + ": missing entry '" + name + "'");

    // value counts against the schema
    for (const auto& [key, values] : raw.entries) {
        const Entry& entry = schema().at(family(key));
        size_t want = 0;
        switch (entry.kind) {
            case Kind::scalar: want = 1; break;
            case Kind::pair: want = 2; break;
            case Kind::list:
            case Kind::row:
                if (entry.length) {
                    auto length = raw.entries.find(entry.length);
                    if (length == raw.entries.end())
                        throw ParamError(where + ": " + key + " is given without " + entry.length);
                    want = length->second.size();
                }
                break;
        }
        if (want && values.size() != want)
            throw ParamError(where + ": " + key + " has " + std::to_string(values.size()) + " values, " +
                             std::to_string(want) + " expected");
    }

    auto scalar = [&](const char* name) { return raw.entries.at(name)[0]; };
    auto optional = [&](const char* name, double fallback) {
        auto found = raw.entries.find(name);
        return found == raw.entries.end() ? fallback : found->second[0];
    };
    auto positive = [&](const char* name) {
        double value = scalar(name);
        if (!(value > 0)) throw ParamError(where + ": " + name + " must be positive");
        return value;
    };

    vdd = positive("vdd");
    temp = scalar("temp");
    f_ref = positive("f_ref");
    double divide = positive("n_div");
    if (divide != std::floor(divide) || static_cast<long>(divide) % 4 != 0)
        throw ParamError(where + ": n_div must be a whole multiple of 4");
    n_div = static_cast<int>(divide);
    r_p = positive("r_p");
    c_p = positive("c_p");
    c_i = positive("c_i");
    vcm = scalar("vcm");
    v_lo = scalar("v_lo");
    v_mid = scalar("v_mid");
    v_hi = scalar("v_hi");
    vp_lo = scalar("vp_lo");
    vp_hi = scalar("vp_hi");
    preset_settle = positive("preset_settle");
    preset_settle_p = optional("preset_settle_p", 0);
    if (preset_settle_p < 0) throw ParamError(where + ": preset_settle_p must not be negative");
    startup = scalar("startup");
    pfd_reset = positive("pfd_reset");
    pfd_window = optional("pfd_window", 0);
    if (raw.entries.count("pfd_window") && !(pfd_window > 0)) throw ParamError(where + ": pfd_window must be positive");
    pfd_delay = optional("pfd_delay", 0);
    div_delay = scalar("div_delay");
    for (double value : {startup, pfd_delay, div_delay})
        if (value < 0) throw ParamError(where + ": a delay is negative");

    cp_v = raw.entries.at("cp_v");
    check_rising(cp_v, "cp_v", where);
    for (int bit = 0; bit < 6; ++bit) {
        for (auto* table : {&cp_prop_up, &cp_prop_dn}) {
            std::string key = std::string(table == &cp_prop_up ? "cp_prop_up " : "cp_prop_dn ") + std::to_string(bit);
            auto found = raw.entries.find(key);
            if (found == raw.entries.end()) throw ParamError(where + ": missing entry '" + key + "'");
            (*table)[bit] = found->second;
        }
    }
    for (int bit = 0; bit < 5; ++bit) {
        for (auto* table : {&cp_int_up, &cp_int_dn}) {
            std::string key = std::string(table == &cp_int_up ? "cp_int_up " : "cp_int_dn ") + std::to_string(bit);
            auto found = raw.entries.find(key);
            if (found == raw.entries.end()) throw ParamError(where + ": missing entry '" + key + "'");
            (*table)[bit] = found->second;
        }
    }
    if (raw.entries.count("cp_prop_leak")) cp_prop_leak = raw.entries.at("cp_prop_leak");
    if (raw.entries.count("cp_int_leak")) cp_int_leak = raw.entries.at("cp_int_leak");

    // tuning tables
    if (raw.entries.count("tune_v")) {
        tune_v_ = raw.entries.at("tune_v");
        check_rising(tune_v_, "tune_v", where);
    }
    if (raw.entries.count("tune_p_v")) {
        tune_p_v_ = raw.entries.at("tune_p_v");
        check_rising(tune_p_v_, "tune_p_v", where);
    }
    for (const auto& [key, values] : raw.entries) {
        std::string name = family(key);
        int band = name.rfind("tune_", 0) == 0 && key != name ? std::stoi(key.substr(key.find(' ') + 1)) : -1;
        if (band < 0) continue;
        for (double value : values)
            if (!(value > 0)) throw ParamError(where + ": " + key + " holds a frequency that is not positive");
        if (name == "tune_dual") tune_[0][band] = Table(tune_v_, values);
        if (name == "tune_fallback") tune_[1][band] = Table(tune_v_, values);
        if (name == "tune_p_dual") tune_p_[0][band] = Table(tune_p_v_, values);
        if (name == "tune_p_fallback") tune_p_[1][band] = Table(tune_p_v_, values);
    }

    // noise
    for (const char* name : {"vco_pn_dual", "vco_pn_fallback", "cp_prop_noise", "cp_int_noise", "bias_noise"}) {
        auto found = raw.entries.find(name);
        if (found == raw.entries.end()) continue;
        Noise entry{found->second[0], found->second[1]};
        if (entry.corner < 0) throw ParamError(where + ": " + name + " has a negative corner");
        if (std::string(name).find("_noise") != std::string::npos && entry.level < 0)
            throw ParamError(where + ": " + name + " is negative");
        noise[name] = entry;
    }
    for (const char* name : {"div_noise", "out_noise"})
        if (raw.entries.count(name)) floors[name] = raw.entries.at(name)[0];
}

// ----------------------------------------------------------------------------
// Pump currents
// ----------------------------------------------------------------------------
namespace {

template <size_t Bits>
Table code_table(const std::vector<double>& volts, const std::array<std::vector<double>, Bits>& rows, int code) {
    if (code < 0 || code >= (1 << Bits)) throw ParamError("pump code " + std::to_string(code) + " out of range");
    std::vector<double> sum(volts.size(), 0.0);
    for (size_t bit = 0; bit < Bits; ++bit)
        if (code >> bit & 1)
            for (size_t k = 0; k < volts.size(); ++k) sum[k] += rows[bit][k];
    return Table(volts, sum);
}

}  // namespace

Table Params::prop_up(int code) const { return code_table(cp_v, cp_prop_up, code); }
Table Params::prop_dn(int code) const { return code_table(cp_v, cp_prop_dn, code); }
Table Params::int_up(int code) const { return code_table(cp_v, cp_int_up, code); }
Table Params::int_dn(int code) const { return code_table(cp_v, cp_int_dn, code); }

Table Params::prop_leak() const {
    return Table(cp_v, cp_prop_leak.empty() ? std::vector<double>(cp_v.size(), 0.0) : cp_prop_leak);
}

Table Params::int_leak() const {
    return Table(cp_v, cp_int_leak.empty() ? std::vector<double>(cp_v.size(), 0.0) : cp_int_leak);
}

// ----------------------------------------------------------------------------
// Tuning
// ----------------------------------------------------------------------------
MissingBand::MissingBand(const std::string& origin, Mode mode, int band)
    : ParamError(origin + ": no tuning table for band " + std::to_string(band) + " in " + mode_name(mode) + " mode"),
      mode(mode),
      band(band) {}

bool Params::has_band(Mode mode, int band) const { return tune_[static_cast<int>(mode)].count(band) > 0; }

const Table& Params::tuning(Mode mode, int band) const {
    auto found = tune_[static_cast<int>(mode)].find(band);
    if (found == tune_[static_cast<int>(mode)].end()) throw MissingBand(origin_, mode, band);
    return found->second;
}

bool Params::has_proportional(Mode mode) const { return !tune_p_[static_cast<int>(mode)].empty(); }

void Params::require_band(Mode mode, int band) const {
    if (band < 0 || band > 15) throw ParamError("band " + std::to_string(band) + " out of range");
    if (!has_band(mode, band))
        throw ParamError(origin_ + ": missing entry 'tune_" + mode_name(mode) + " " + std::to_string(band) + "'");
    if (!has_proportional(mode)) throw ParamError(origin_ + ": missing entry 'tune_p_" + mode_name(mode) + "'");
}

void Params::require_all_bands(Mode mode) const {
    for (int band = 0; band < 16; ++band) require_band(mode, band);
}

void Params::require_window() const {
    if (!(pfd_window > 0)) throw ParamError(origin_ + ": missing entry 'pfd_window'");
}

void Params::require_noise(Mode mode) const {
    std::string pn = std::string("vco_pn_") + mode_name(mode);
    for (const std::string& name : {pn, std::string("cp_prop_noise"), std::string("cp_int_noise"), std::string("bias_noise")})
        if (!noise.count(name)) throw ParamError(origin_ + ": missing entry '" + name + "'");
    for (const char* name : {"div_noise", "out_noise"})
        if (!floors.count(name)) throw ParamError(origin_ + ": missing entry '" + std::string(name) + "'");
}

double Params::proportional_offset(Mode mode, int band, double vtune_i, double vtune_p) const {
    const auto& rows = tune_p_[static_cast<int>(mode)];
    // nearest band with a proportional table
    auto nearest = rows.begin();
    for (auto row = rows.begin(); row != rows.end(); ++row)
        if (std::abs(row->first - band) < std::abs(nearest->first - band)) nearest = row;
    const Table& table = nearest->second;
    double f_table = table.at(vcm);
    double f_here = tuning(mode, band).at(vtune_i);
    double ratio = f_here / f_table;
    return (table.at(vtune_p) - f_table) * ratio * ratio * ratio;
}

double Params::frequency(Mode mode, int band, double vtune_i, double vtune_p) const {
    return tuning(mode, band).at(vtune_i) + proportional_offset(mode, band, vtune_i, vtune_p);
}

double Params::integral_gain(Mode mode, int band, double vtune_i) const {
    return tuning(mode, band).slope(vtune_i, 0.02);
}

double Params::proportional_gain(Mode mode, int band, double vtune_i) const {
    const double half = 0.02;
    return (proportional_offset(mode, band, vtune_i, vcm + half) - proportional_offset(mode, band, vtune_i, vcm - half)) /
           (2 * half);
}

}  // namespace pll
