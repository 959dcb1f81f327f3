// Harness of the converter's real-number model: counts over fixed windows of clocks.
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vhc_cfc_bench.h"
#include "Vhc_cfc_bench___024root.h"

namespace {

constexpr double CLOCK = 100e-9;
constexpr int RESET_CLOCKS = 4;
// release synchroniser, 24-clock hold and the restart pulse
constexpr uint64_t START_CLOCKS = 2 + 24 + 2;
constexpr uint64_t SPARE_CLOCKS = 8;

struct Range {
    const char* key;
    double low;
    double high;
    const char* unit;
};

// Physical range of each parameter. A trim bit's charge may be negative, which is what
// an array with a bit gated the wrong way gives, but never more than the array holds.
// The leakage may reach 100 pA, as a switch left conducting on the node gives.
const Range RANGES[] = {
    {"vcm", 1.0, 2.0, "V"},
    {"vos", -0.05, 0.05, "V"},
    {"cf", 1e-12, 4e-12, "F"},
    {"c_par", 0.0, 2e-12, "F"},
    {"c_array", 0.3e-12, 3e-12, "F"},
    {"q_base", 0.3e-12, 1.5e-12, "C"},
    {"q_bit0", -0.5e-12, 0.5e-12, "C"},
    {"q_bit1", -0.5e-12, 0.5e-12, "C"},
    {"q_bit2", -0.5e-12, 0.5e-12, "C"},
    {"q_bit3", -0.5e-12, 0.5e-12, "C"},
    {"q_bit4", -0.5e-12, 0.5e-12, "C"},
    {"gbw", 1e6, 1e9, "Hz"},
    {"f_settle", 1e5, 1e9, "Hz"},
    {"t_plate", 0.0, 40e-9, "s"},
    {"cs_low", 1e-12, 200e-12, "F"},
    {"residual_low", -0.05, 0.05, ""},
    {"cs_high", 1e-12, 200e-12, "F"},
    {"residual_high", -0.05, 0.05, ""},
    {"vtrip_hi", 1.5, 2.5, "V"},
    {"vtrip_lo", 1.5, 2.5, "V"},
    {"t_cmp_rise", 0.0, 100e-9, "s"},
    {"t_cmp_fall", 0.0, 100e-9, "s"},
    {"i_leak", -100e-12, 100e-12, "A"},
    {"i_leak_isolate", -100e-12, 100e-12, "A"},
    {"out_hi", 2.0, 4.0, "V"},
    {"out_lo", 0.0, 1.4, "V"},
    {"v_sum_min", -1.0, 1.4, "V"},
};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double number(const std::string& text, const std::string& what) {
    if (text.empty()) throw Failure(what + ": no value");
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (errno != 0 || end != text.c_str() + text.size() || !std::isfinite(value))
        throw Failure(what + ": '" + text + "' is not a number in SI units");
    return value;
}

std::map<std::string, double> read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Failure("cannot read parameter file " + path);
    std::map<std::string, double> values;
    std::string line;
    for (int number_ = 1; std::getline(file, line); number_++) {
        const std::string where = path + ":" + std::to_string(number_);
        std::istringstream fields(line);
        std::string key, text, extra;
        if (!(fields >> key) || key[0] == '#') continue;
        if (!(fields >> text)) throw Failure(where + ": " + key + " has no value");
        if (fields >> extra) throw Failure(where + ": more than one value for " + key);
        const Range* range = nullptr;
        for (const Range& r : RANGES)
            if (key == r.key) range = &r;
        if (!range) throw Failure(where + ": unknown parameter " + key);
        if (values.count(key)) throw Failure(where + ": " + key + " given twice");
        const double value = number(text, where + ": " + key);
        if (value < range->low || value > range->high) {
            std::ostringstream message;
            message << where << ": " << key << " = " << text << " lies outside "
                    << range->low << " to " << range->high << " " << range->unit;
            throw Failure(message.str());
        }
        values[key] = value;
    }
    for (const Range& r : RANGES)
        if (!values.count(r.key)) throw Failure(path + ": no value for " + r.key);

    auto order = [&](const char* a, const char* b) {
        if (!(values[a] < values[b]))
            throw Failure(path + ": " + a + " must lie below " + b);
    };
    order("vtrip_lo", "vtrip_hi");
    order("out_lo", "vcm");
    order("vcm", "vtrip_lo");
    order("vtrip_hi", "out_hi");
    order("v_sum_min", "vcm");
    order("cs_low", "cs_high");
    return values;
}

struct Step {
    double time;
    double current;
};

struct Options {
    std::string parameters;
    int code = -1;
    double current = NAN;
    double cs = 65e-12;
    uint64_t window_clocks = 0;
    uint64_t lead_clocks = 0;
    int windows = 1;
    bool isolate = false;
    bool every_clock = false;
    std::string trace;
    std::vector<Step> steps;
};

uint64_t whole(const std::string& text, const std::string& what, uint64_t low, uint64_t high) {
    const double value = number(text, what);
    if (value != std::floor(value) || value < low || value > high)
        throw Failure(what + ": " + text + " is not a whole number from " + std::to_string(low)
                      + " to " + std::to_string(high));
    return static_cast<uint64_t>(value);
}

double current_value(const std::string& text, const std::string& what) {
    const double value = number(text, what);
    if (std::fabs(value) > 1e-4) throw Failure(what + ": " + text + " A is beyond 100 uA");
    return value;
}

uint64_t window_clocks(const std::string& text, const std::string& what) {
    const double seconds = number(text, what);
    const double clocks = std::round(seconds / CLOCK);
    if (clocks < 16 || clocks > 4294967295.0 || std::fabs(clocks * CLOCK - seconds) > 1e-6 * seconds)
        throw Failure(what + " must be a whole number of clocks from 16 to 2^32 - 1");
    return static_cast<uint64_t>(clocks);
}

// The residual at Cs, straight between its two runs and held beyond them.
double residual_at(std::map<std::string, double>& values, double cs) {
    const double low = values["cs_low"], high = values["cs_high"];
    const double x = std::min(std::max(cs, low), high);
    return values["residual_low"]
           + (values["residual_high"] - values["residual_low"]) * (x - low) / (high - low);
}

Options read_options(int argc, char** argv) {
    Options options;
    for (int k = 1; k < argc; k++) {
        const std::string arg = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) throw Failure(arg + " needs a value");
            return argv[++k];
        };
        if (arg == "--params") {
            options.parameters = value();
        } else if (arg == "--code") {
            options.code = static_cast<int>(whole(value(), "--code", 0, 31));
        } else if (arg == "--current") {
            options.current = current_value(value(), "--current");
        } else if (arg == "--cs") {
            options.cs = number(value(), "--cs");
            if (options.cs < 1e-12 || options.cs > 200e-12)
                throw Failure("--cs must lie from 1 to 200 pF");
        } else if (arg == "--window") {
            options.window_clocks = window_clocks(value(), "--window");
        } else if (arg == "--lead") {
            options.lead_clocks = window_clocks(value(), "--lead");
        } else if (arg == "--windows") {
            options.windows = static_cast<int>(whole(value(), "--windows", 1, 1000));
        } else if (arg == "--step") {
            const std::string text = value();
            const size_t colon = text.find(':');
            if (colon == std::string::npos) throw Failure("--step wants TIME:CURRENT");
            Step step{number(text.substr(0, colon), "--step time"),
                      current_value(text.substr(colon + 1), "--step current")};
            if (step.time < 0 || (!options.steps.empty() && step.time <= options.steps.back().time))
                throw Failure("--step times must rise from 0");
            options.steps.push_back(step);
        } else if (arg == "--isolate") {
            options.isolate = true;
        } else if (arg == "--trace") {
            options.trace = value();
        } else if (arg == "--every-clock") {
            options.every_clock = true;
        } else {
            throw Failure("unknown option " + arg);
        }
    }
    if (options.parameters.empty()) throw Failure("--params FILE is required");
    if (options.code < 0) throw Failure("--code is required");
    if (std::isnan(options.current)) throw Failure("--current is required");
    if (options.window_clocks == 0) throw Failure("--window is required");
    return options;
}

int run(int argc, char** argv) {
    const Options options = read_options(argc, argv);
    auto values = read_parameters(options.parameters);

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(0, static_cast<char**>(nullptr));
    auto top = std::make_unique<Vhc_cfc_bench>(context.get());
    auto& remaining = top->rootp->hc_cfc_bench__DOT__digital__DOT__window__DOT__remaining;
    auto& running = top->rootp->hc_cfc_bench__DOT__digital__DOT__window__DOT__running;

    top->vcm = values["vcm"];
    top->vos = values["vos"];
    top->cf = values["cf"];
    top->c_par = values["c_par"];
    top->c_array = values["c_array"];
    top->q_base = values["q_base"];
    top->q_bit0 = values["q_bit0"];
    top->q_bit1 = values["q_bit1"];
    top->q_bit2 = values["q_bit2"];
    top->q_bit3 = values["q_bit3"];
    top->q_bit4 = values["q_bit4"];
    top->gbw = values["gbw"];
    top->f_settle = values["f_settle"];
    top->t_plate = values["t_plate"];
    const double residual = residual_at(values, options.cs);
    top->residual = residual;
    top->vtrip_hi = values["vtrip_hi"];
    top->vtrip_lo = values["vtrip_lo"];
    top->t_cmp_rise = values["t_cmp_rise"];
    top->t_cmp_fall = values["t_cmp_fall"];
    // The model integrates i_leak in integrate and in isolate alike, and the harness holds
    // one state for the whole run, so it gives the leakage of that state.
    top->i_leak = options.isolate ? values["i_leak_isolate"] : values["i_leak"];
    top->out_hi = values["out_hi"];
    top->out_lo = values["out_lo"];
    top->v_sum_min = values["v_sum_min"];

    top->trim = options.code;
    top->cs = options.cs;
    top->i_in = options.current;
    top->isolate = options.isolate;
    // A lead window, when asked for, is the first; the counter takes the full length
    // at its end, since it reads window_len only as a window starts.
    top->window_len = static_cast<uint32_t>(options.lead_clocks ? options.lead_clocks
                                                                : options.window_clocks);
    bool lead_pending = options.lead_clocks != 0;
    // A falling rst_n makes the logic's asynchronous resets act at once. The model
    // moves after each clock edge to the next one, given by edge_index in half periods.
    top->clk = 0;
    top->edge_index = 0;
    top->rst_n = 1;
    top->eval();
    top->rst_n = 0;
    top->eval();

    const size_t results = static_cast<size_t>(options.windows) + (options.lead_clocks ? 1 : 0);
    const uint64_t budget = RESET_CLOCKS + START_CLOCKS + SPARE_CLOCKS + options.lead_clocks
                            + options.window_clocks * static_cast<uint64_t>(options.windows);
    std::vector<uint32_t> counts;
    std::vector<int> overloads;
    uint64_t clocks = 0, evaluated = 0;
    int64_t edge = 0;
    size_t next_step = 0;

    std::FILE* trace = nullptr;
    if (!options.trace.empty()) {
        trace = std::fopen(options.trace.c_str(), "w");
        if (!trace) throw Failure("cannot write " + options.trace);
        std::fprintf(trace, "# time_s i_in_a inj count comp overload out_v sum_v\n");
    }

    // first rising edge, at edge 0
    top->edge_index = 1;
    top->clk = 1;
    top->eval();

    while (counts.size() < results) {
        if (clocks >= budget)
            throw Failure("no window result within the budget of " + std::to_string(budget)
                          + " clocks");
        if (clocks == RESET_CLOCKS) top->rst_n = 1;
        const double now = clocks * CLOCK;
        // the model's quiet_half still assumes the old current, so a step is not skipped
        bool stepped = false;
        while (next_step < options.steps.size() && options.steps[next_step].time <= now + 1e-12) {
            top->i_in = options.steps[next_step++].current;
            stepped = true;
        }

        // Idle clocks: the model goes on by k clocks from this falling edge, one rising
        // edge of the logic stands for them, and the window counter is moved on by the
        // other k - 1, so that it ends its window on the same clock.
        uint64_t k = 1;
        if (!options.every_clock && !stepped && top->rst_n && top->idle && top->quiet_half > 4) {
            uint64_t limit = (static_cast<uint64_t>(top->quiet_half) - 2) / 2;
            if (running) limit = std::min<uint64_t>(limit, remaining);
            limit = std::min<uint64_t>(limit, budget - clocks);
            if (next_step < options.steps.size()) {
                const double until = options.steps[next_step].time - now;
                limit = std::min<uint64_t>(limit, static_cast<uint64_t>(std::floor(until / CLOCK)));
            }
            if (limit >= 2) k = limit;
        }
        if (k > 1 && running) remaining -= static_cast<uint32_t>(k - 1);

        // falling edge, the model on to the next rising edge
        edge += 2 * static_cast<int64_t>(k);
        top->edge_index = edge;
        top->clk = 0;
        top->eval();

        // rising edge, the model on to the next falling edge
        top->edge_index = edge + 1;
        top->clk = 1;
        top->eval();
        if (top->valid) {
            counts.push_back(top->n_counts);
            overloads.push_back(top->window_overload);
        }
        if (lead_pending && running) {
            top->window_len = static_cast<uint32_t>(options.window_clocks);
            lead_pending = false;
        }

        clocks += k;
        evaluated += 1;
        if (trace)
            std::fprintf(trace, "%.10e %.6e %d %d %d %d %.9f %.9f\n", clocks * CLOCK, top->i_in,
                         top->inj, top->count, top->comp, top->overload, top->out, top->sum);
    }
    if (trace && std::fclose(trace) != 0) throw Failure("cannot write " + options.trace);
    top->final();

    std::printf("clocks = %llu\n", static_cast<unsigned long long>(clocks));
    std::printf("evaluated_clocks = %llu\n", static_cast<unsigned long long>(evaluated));
    const size_t first = options.lead_clocks ? 1 : 0;
    if (first) {
        std::printf("lead_counts = %u\n", counts[0]);
        std::printf("lead_overload = %d\n", overloads[0]);
    }
    for (size_t w = first; w < counts.size(); w++) {
        std::printf("n_counts_%zu = %u\n", w + 1 - first, counts[w]);
        std::printf("overload_%zu = %d\n", w + 1 - first, overloads[w]);
    }
    std::printf("residual = %.9g\n", residual);
    std::printf("out_end_v = %.9g\n", top->out);
    std::printf("sum_end_v = %.9g\n", top->sum);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const Failure& failure) {
        std::fprintf(stderr, "model: %s\n", failure.what());
        return 2;
    }
}
