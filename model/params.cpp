#include "params.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace fortiq {

namespace {

std::string trim(const std::string& s) {
    auto b = s.find_first_not_of(" \t\r");
    if (b == std::string::npos) return "";
    auto e = s.find_last_not_of(" \t\r");
    return s.substr(b, e - b + 1);
}

std::vector<double> numbers(const std::string& key, const std::string& text, const std::string& name) {
    std::istringstream in(text);
    std::vector<double> out;
    std::string word;
    while (in >> word) {
        size_t used = 0;
        double x = 0;
        try {
            x = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(x))
            throw ParamError(name + ": " + key + ": '" + word + "' is not a number");
        out.push_back(x);
    }
    if (out.empty()) throw ParamError(name + ": " + key + ": no value");
    return out;
}

}  // namespace

Params parse_params(const std::string& text, const std::string& name, bool step_only) {
    Params p;
    std::map<std::string, double*> scalars = {
        {"f_ref", &p.f_ref},         {"kvco_lock", &p.kvco_lock}, {"ad", &p.ad},
        {"gm_ss", &p.gm_ss},         {"hold_frac", &p.hold_frac}, {"i_fll_up", &p.i_fll_up},
        {"i_fll_dn", &p.i_fll_dn},   {"dead_zone", &p.dead_zone}, {"div_delay", &p.div_delay},
        {"r_lf", &p.r_lf},           {"c1_lf", &p.c1_lf},         {"c2_lf", &p.c2_lf},
        {"v_pre", &p.v_pre},         {"rail_hi", &p.rail_hi},     {"rail_lo", &p.rail_lo},
        {"inner_hi", &p.inner_hi},   {"inner_lo", &p.inner_lo},   {"cmp_slope", &p.cmp_slope},
        {"cmp_offset", &p.cmp_offset}, {"iq_raw", &p.iq_raw},     {"iq_dvctl", &p.iq_dvctl},
        {"trim_step", &p.trim_step}, {"dac_step", &p.dac_step},   {"pn_osc_1m", &p.pn_osc_1m},
        {"pn_osc_corner", &p.pn_osc_corner}, {"temp", &p.temp},
        {"q_ss0", &p.q_ss0},         {"kick_f0", &p.kick_f0},     {"kick_fc", &p.kick_fc},
        {"kick_fs", &p.kick_fs},
    };
    std::map<std::string, std::vector<double>*> spectra = {
        {"noise_f", &p.noise_f}, {"in_kt", &p.in_kt},     {"in_pump", &p.in_pump},
        {"in_ref", &p.in_ref},   {"vn_filt", &p.vn_filt}, {"vn_tune", &p.vn_tune},
    };
    const std::vector<std::string> noise_keys = {"pn_osc_1m", "pn_osc_corner", "noise_f", "in_kt",
                                                 "in_pump",   "in_ref",        "vn_filt", "vn_tune"};
    std::vector<std::string> order = {"source", "corner", "f_ref", "n_div", "vctl_pts"};
    for (int b = 0; b < 8; ++b) order.push_back("f_band" + std::to_string(b));
    for (const char* k : {"kvco_lock", "ad", "gm_ss", "hold_frac", "i_fll_up", "i_fll_dn", "dead_zone",
                          "div_delay", "r_lf", "c1_lf", "c2_lf", "v_pre", "rail_hi", "rail_lo", "inner_hi",
                          "inner_lo", "cmp_slope", "cmp_offset", "iq_raw", "iq_dvctl", "trim_step",
                          "dac_step", "temp"})
        order.push_back(k);

    std::map<std::string, bool> seen;
    std::istringstream in(text);
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        auto eq = line.find('=');
        std::string where = name + ":" + std::to_string(lineno);
        if (eq == std::string::npos) throw ParamError(where + ": no '=' in '" + line + "'");
        std::string key = trim(line.substr(0, eq)), value = trim(line.substr(eq + 1));
        if (seen[key]) throw ParamError(where + ": " + key + " given twice");
        if (key == "source") {
            if (value.empty()) throw ParamError(where + ": source: no value");
            p.source = value;
        } else if (key == "corner") {
            if (value != "typ" && value != "slow" && value != "fast")
                throw ParamError(where + ": corner: '" + value + "' is not typ, slow or fast");
            p.corner = value;
        } else if (key == "n_div") {
            auto v = numbers(key, value, where);
            if (v.size() != 1 || v[0] != std::floor(v[0]) || v[0] < 2)
                throw ParamError(where + ": n_div: needs one integer of 2 or more");
            p.n_div = static_cast<int>(v[0]);
        } else if (key == "vctl_pts") {
            p.vctl_pts = numbers(key, value, where);
        } else if (key.rfind("f_band", 0) == 0 && key.size() == 7 && key[6] >= '0' && key[6] <= '7') {
            p.f_band[key[6] - '0'] = numbers(key, value, where);
        } else if (spectra.count(key)) {
            *spectra[key] = numbers(key, value, where);
        } else if (scalars.count(key)) {
            auto v = numbers(key, value, where);
            if (v.size() != 1) throw ParamError(where + ": " + key + ": needs one value, has " + std::to_string(v.size()));
            *scalars[key] = v[0];
        } else {
            throw ParamError(where + ": unknown key '" + key + "'");
        }
        seen[key] = true;
    }
    if (step_only) {
        // step mode reads only the sampled loop's keys (others present are checked and then set
        // aside): a straight tuning line through the lock point, flags that never trip
        order = {"source", "corner", "f_ref", "n_div", "kvco_lock", "ad", "gm_ss", "hold_frac",
                 "r_lf", "c1_lf", "c2_lf", "v_pre"};
        for (const auto& k : order)
            if (!seen[k]) throw ParamError(name + ": missing key '" + k + "'");
        p.vctl_pts = {p.v_pre - 0.3, p.v_pre + 0.3};
        for (auto& f : p.f_band)
            f = {p.n_div * p.f_ref - 0.3 * p.kvco_lock, p.n_div * p.f_ref + 0.3 * p.kvco_lock};
        p.rail_hi = p.inner_hi = 1e3;
        p.rail_lo = p.inner_lo = -1e3;
        p.cmp_slope = p.trim_step = p.dac_step = 1;
    }
    for (const auto& k : order)
        if (!seen[k]) throw ParamError(name + ": missing key '" + k + "'");
    size_t n_noise = 0;
    for (const auto& k : noise_keys) n_noise += seen[k];
    if (n_noise != 0 && n_noise != noise_keys.size())
        for (const auto& k : noise_keys)
            if (!seen[k]) throw ParamError(name + ": missing key '" + k + "' (the noise keys come all or none)");
    p.has_noise = n_noise == noise_keys.size();
    if (p.has_noise) {
        if (p.noise_f.size() < 2) throw ParamError(name + ": noise_f: needs 2 points or more");
        for (size_t i = 0; i < p.noise_f.size(); ++i)
            if (!(p.noise_f[i] > 0) || (i > 0 && !(p.noise_f[i] > p.noise_f[i - 1])))
                throw ParamError(name + ": noise_f: must rise and stay above 0");
        for (const auto& [k, v] : spectra) {
            if (k == "noise_f") continue;
            if (v->size() != p.noise_f.size())
                throw ParamError(name + ": " + k + ": has " + std::to_string(v->size()) + " values for " +
                                 std::to_string(p.noise_f.size()) + " noise_f points");
            for (double x : *v)
                if (x < 0) throw ParamError(name + ": " + k + ": a density can't be negative");
        }
    }
    int kick_keys = seen["kick_f0"] + seen["kick_fc"] + seen["kick_fs"];
    if (kick_keys != 0 && kick_keys != 3)
        for (const char* k : {"kick_f0", "kick_fc", "kick_fs"})
            if (!seen[k]) throw ParamError(name + ": missing key '" + k + "' (the kick keys come all three or none)");

    if (p.vctl_pts.size() < 2) throw ParamError(name + ": vctl_pts: needs 2 points or more");
    for (int b = 0; b < 8; ++b)
        if (p.f_band[b].size() != p.vctl_pts.size())
            throw ParamError(name + ": f_band" + std::to_string(b) + ": has " + std::to_string(p.f_band[b].size()) +
                             " values for " + std::to_string(p.vctl_pts.size()) + " vctl_pts");
    auto positive = [&](const char* k, double x) {
        if (!(x > 0)) throw ParamError(name + ": " + k + ": must be above 0");
    };
    positive("f_ref", p.f_ref);
    positive("ad", p.ad);
    positive("gm_ss", p.gm_ss);
    positive("r_lf", p.r_lf);
    positive("c1_lf", p.c1_lf);
    positive("c2_lf", p.c2_lf);
    positive("cmp_slope", p.cmp_slope);
    positive("trim_step", p.trim_step);
    positive("dac_step", p.dac_step);
    if (!(p.hold_frac > 0 && p.hold_frac < 1)) throw ParamError(name + ": hold_frac: must lie in (0, 1)");
    if (p.kvco_lock == 0) throw ParamError(name + ": kvco_lock: must not be 0");
    if (p.dead_zone < 0 || p.div_delay < 0 || p.pn_osc_corner < 0)
        throw ParamError(name + ": dead_zone, div_delay and pn_osc_corner can't be negative");
    return p;
}

Params read_params(const std::string& path, bool step_only) {
    std::ifstream in(path);
    if (!in) throw ParamError(path + ": can't open");
    std::stringstream ss;
    ss << in.rdbuf();
    return parse_params(ss.str(), path, step_only);
}

}  // namespace fortiq
