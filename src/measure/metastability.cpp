#include "measure/metastability.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "measure/model.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace settle::measure {

namespace {

// every digit of a double, for offsets that differ in their fifteenth digit
std::string precise(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.17e", value);
    return buffer;
}

std::string precise_vector(const std::string& name, const std::vector<double>& values)
{
    std::ostringstream text;
    text << "let " << name << " = vector(" << values.size() + 1 << ")\n";
    for (std::size_t index = 0; index < values.size(); ++index)
        text << "let " << name << "[" << index << "] = " << precise(values[index]) << "\n";
    return text.str();
}

struct Timeline {
    double clock_ramp = 0, data_ramp = 0;
    double clock_fraction = 0, data_fraction = 0;  // of the ramp, where it crosses the input threshold
    double capture = 0, release = 0;               // preceding capture of a flip-flop, ramp starts
    double close = 0;                              // threshold crossing of the closing edge
    double far = 0;                                // offset of the undisturbed run
    double stop = 0;
};

Timeline timeline_of(const Bench& bench, const LoopStimulus& stimulus, const LoopConditions& conditions, int edge)
{
    const auto& t = bench.thresholds;
    Timeline out;
    out.clock_ramp = full_ramp(conditions.related_slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    out.data_ramp = full_ramp(conditions.constrained_slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    bool closing_rises = !stimulus.open_level;
    out.clock_fraction = closing_rises ? t.input_rise : 1 - t.input_fall;
    out.data_fraction = edge == fit::rising ? t.input_rise : 1 - t.input_fall;

    double settled = 0.2e-9;
    if (stimulus.flip_flop) {
        out.capture = settled;
        out.release = out.capture + out.clock_ramp + 0.5e-9;
        settled = out.release + out.clock_ramp;
    }
    double far_edge = settled + 0.3e-9 + out.data_ramp;
    out.far = 1e-9 + out.clock_ramp;
    out.close = far_edge + out.far;
    out.stop = out.close + 4e-9;
    return out;
}

std::string pwl_point(double time, bool level)
{
    return spice::number(time) + " " + (level ? "'vdd'" : "0");
}

struct Edge {
    const Bench& bench;
    const LoopStimulus& stimulus;
    const LoopConditions& conditions;
    int edge;
    Timeline time;
};

double middle_of(const Bench& bench) { return 0.5 * bench.corner.vdd; }

// the output threshold in the direction that the output side takes
double output_threshold(const Edge& e)
{
    bool early_high = e.stimulus.early_high[e.edge];
    bool high = e.stimulus.output_sign[e.edge] > 0 ? early_high : !early_high;
    const auto& t = e.bench.thresholds;
    return (high ? t.output_rise : t.output_fall) * e.bench.corner.vdd;
}

std::string deck_of(const Edge& e, const std::string& control_name, const std::map<std::string, std::string>& control,
                    const std::string& vectors, double largest, const std::string& title, bool write, double level = -1)
{
    const Bench& bench = e.bench;
    const auto& s = e.stimulus;
    const auto& tl = e.time;
    bool old_level = e.edge == fit::falling;

    // clock, with a preceding capture of the old value in a flip-flop
    std::ostringstream sources;
    const std::string& clock = [&]() -> const std::string& {
        for (const auto& input : bench.inputs)
            if (!s.side.count(input) && input != s.data)
                return input;
        throw Error(bench.cell + ": no clock input left for the metastability runs");
    }();
    bool open = s.open_level;
    sources << "v_" << clock << " " << clock << " 0 pwl(" << pwl_point(0, open);
    if (s.flip_flop)
        sources << " " << pwl_point(tl.capture, open) << " " << pwl_point(tl.capture + tl.clock_ramp, !open) << " "
                << pwl_point(tl.release, !open) << " " << pwl_point(tl.release + tl.clock_ramp, open);
    double closing = tl.close - tl.clock_fraction * tl.clock_ramp;
    sources << " " << pwl_point(closing, open) << " " << pwl_point(closing + tl.clock_ramp, !open) << ")\n";

    // data, its threshold crossing coarse + resid ahead of the closing edge
    std::string start = spice::number(tl.close - tl.data_fraction * tl.data_ramp);
    std::string ramp = "min(max((time - " + start + " + coarse + resid)/" + spice::number(tl.data_ramp) + ", 0), 1)";
    sources << "b_" << s.data << " " << s.data << " 0 v = 'vdd*" << (old_level ? "(1 - " + ramp + ")" : ramp) << "'\n";
    for (const auto& [pin, level] : s.side)
        sources << "v_" << pin << " " << pin << " 0 " << (level ? "{vdd}" : "0") << "\n";

    std::ostringstream loads;
    for (const auto& output : bench.outputs)
        loads << "c_" << output << " " << output << " 0 {load}\n";

    std::string wave;
    if (write)
        wave = "  if const.write eq 1\n    wrdata divergence_1.txt v(" + s.nodes[0] + ")\n  end\n"
               "  if const.write eq 2\n    wrdata divergence_2.txt v(" + s.nodes[0] + ")\n  end\n";
    std::map<std::string, std::string> run_values{
        {"OUTPUT", s.output},
        {"NODE_A", s.nodes[0]},
        {"NODE_B", s.nodes[1]},
        {"STEP", "1e-12"},
        {"THRESHOLD", spice::number(output_threshold(e))},
        {"WRITE", wave},
    };
    std::string run = spice::fill(spice::deck_template("run.sp"), run_values, "decks/run.sp");
    std::map<std::string, std::string> shared{
        {"RUN", run},
        {"MIDDLE", spice::number(middle_of(bench))},
        {"RAIL_BAND", spice::number(0.4 * bench.corner.vdd)},
        {"OUTPUT_SIGN", std::to_string(s.output_sign[e.edge])},
    };
    std::string pair = spice::fill(spice::deck_template("pair.sp"), shared, "decks/pair.sp");

    std::map<std::string, std::string> values = control;
    const std::string text = spice::deck_template(control_name);
    for (const auto& [key, value] : shared)
        if (text.find("{{" + key + "}}") != std::string::npos)
            values[key] = value;
    if (text.find("{{PAIR}}") != std::string::npos)
        values["PAIR"] = pair;
    std::string body = spice::fill(text, values, "decks/" + control_name);

    auto frame = deck_values(bench, title);
    frame.erase("RELTOL");
    frame.insert({
        {"LOAD", spice::number(e.conditions.load)},
        {"LEVEL", spice::number(level)},
        {"SOURCES", sources.str()},
        {"LOADS", loads.str()},
        {"T_CLOSE", precise(tl.close)},
        {"STOP", spice::number(tl.stop)},
        {"LARGEST", spice::number(largest)},
        {"VECTORS", vectors},
        {"CONTROL", body},
    });
    return spice::fill(spice::deck_template("metastability.sp"), frame, "decks/metastability.sp");
}

// the keys of decks/balance.sp: a bracket, how far it may widen, and when the bisection stops
std::map<std::string, std::string> balance_control(const Edge& e, const std::string& low, const std::string& high,
                                                   int doublings, int steps, double resolution, double relative,
                                                   const std::string& origin)
{
    return {
        {"FAR", spice::number(e.stimulus.output_sign[e.edge] * e.time.far)},
        {"LOW", low},
        {"HIGH", high},
        {"EARLY_HIGH", e.stimulus.early_high[e.edge] ? "1" : "0"},
        {"DOUBLINGS", std::to_string(doublings)},
        {"STEPS", std::to_string(steps)},
        {"RESOLUTION", spice::number(resolution)},
        {"RELATIVE", spice::number(relative)},
        {"ORIGIN", origin},
    };
}

// the output side's delay, and the other side's on the storage nodes, less the undisturbed delay
struct PairTimes {
    fit::Pair pair;
    double level = 0;  // storage-node difference at the output's threshold
};

std::vector<PairTimes> read_pairs(const spice::Results& results, const Edge& e, const std::vector<double>& deltas,
                                  double undisturbed)
{
    double middle = middle_of(e.bench);
    bool early_first = e.stimulus.output_sign[e.edge] > 0;
    std::vector<PairTimes> out;
    for (std::size_t k = 0; k < deltas.size(); ++k) {
        std::string index = "[" + std::to_string(k) + "]";
        if (!results.has("first_final" + index))
            break;
        double first = results.get("first_level" + index);
        double second = results.get("second_level" + index);
        bool first_early = (results.get("first_final" + index) > middle) == e.stimulus.early_high[e.edge];
        bool second_early = (results.get("second_final" + index) > middle) == e.stimulus.early_high[e.edge];

        PairTimes times;
        times.pair.delta = deltas[k];
        times.pair.opposite = first_early == early_first && first_early != second_early && first >= 0 && second >= 0;
        times.pair.early = (early_first ? first : second) - undisturbed;
        times.pair.late = (early_first ? second : first) - undisturbed;
        times.level = results.get("pair_level" + index);
        out.push_back(times);
    }
    return out;
}

std::vector<double> decades(double first, int count)
{
    std::vector<double> out;
    for (int k = 0; k < count; ++k)
        out.push_back(first * std::pow(10.0, -k));
    return out;
}

// one single run of the playback deck
struct Single {
    double offset = 0;
    double load = 0;
    double level = -1;  // storage-node difference to time, -1 to time the output
    int write = 0;
};

struct SingleResult {
    double final = 0, out = -1, level = -1;
};

std::vector<SingleResult> read_singles(const spice::Results& results, std::size_t count)
{
    std::vector<SingleResult> out;
    for (std::size_t k = 0; k < count; ++k) {
        std::string index = "[" + std::to_string(k) + "]";
        out.push_back({results.get("final" + index), results.get("out_time" + index), results.get("level_time" + index)});
    }
    return out;
}

std::string singles_vectors(const std::vector<Single>& runs, double load)
{
    std::vector<double> offsets, loads, levels, writes;
    for (const auto& run : runs) {
        offsets.push_back(run.offset);
        loads.push_back(run.load > 0 ? run.load : load);
        levels.push_back(run.level);
        writes.push_back(run.write);
    }
    return "let runs = " + std::to_string(runs.size()) + "\nlet load = " + spice::number(load) + "\n"
           + precise_vector("offsets", offsets) + spice::vector_lines("loads", loads)
           + spice::vector_lines("levels", levels) + spice::vector_lines("writes", writes);
}

fit::Waveform read_wave(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": no waveform written");
    fit::Waveform wave;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        double time = 0, value = 0;
        if (!(fields >> time >> value))
            throw Error(path + ": garbled line \"" + line + "\"");
        wave.time.push_back(time);
        wave.value.push_back(value);
    }
    if (wave.time.size() < 10)
        throw Error(path + ": too short");
    return wave;
}

// a task of the secant search for one window edge
struct EdgeSearch {
    int edge = 0, side = 0;
    double target = 0;   // t_r
    double load = 0;
    double undisturbed = 0;
    double balance = 0;
    double level = -1;   // storage-node difference at which the runs are timed
    std::vector<double> distances, times;
    bool done = false, failed = false;
    std::string reason;
    double found = 0;
};

EdgeSearch search_of(int edge, int side, double target, double load, double undisturbed, double balance, double level)
{
    EdgeSearch search;
    search.balance = balance;
    search.level = level;
    search.edge = edge;
    search.side = side;
    search.target = target;
    search.load = load;
    search.undisturbed = undisturbed;
    return search;
}

// the run closest to the search's resolution time, kept when it lies within tolerance
bool keep_closest(EdgeSearch& search, double tolerance)
{
    std::size_t best = 0;
    for (std::size_t k = 1; k < search.times.size(); ++k)
        if (std::abs(search.times[k] - search.target) < std::abs(search.times[best] - search.target))
            best = k;
    if (std::abs(search.times[best] - search.target) >= tolerance)
        return false;
    search.done = true;
    search.found = search.distances[best];
    return true;
}

}

LoopStimulus loop_stimulus(const recognise::Function& function)
{
    Model model(function);
    LoopStimulus out;
    out.flip_flop = function.group == recognise::Group::ff;
    out.output_delay = function.group != recognise::Group::latch;
    out.open_level = out.flip_flop ? !model.capturing_level() : model.capturing_level();
    if (function.loops.empty() || function.loops.front().nets.size() < 2)
        throw Error(function.cell + ": no closing loop with two storage nodes");
    out.nodes = {"x0." + function.loops.front().nets[0], "x0." + function.loops.front().nets[1]};

    // the data pin, with the other data pins at levels that pass it to the loop
    bool found = false;
    for (const auto& pin : model.data()) {
        std::vector<std::string> others;
        for (const auto& other : model.data())
            if (other != pin)
                others.push_back(other);
        for (const auto& levels : assignments(others)) {
            Levels all = merged(model.rest(), levels);
            bool passes = true;
            for (int value = 0; value < 2 && passes; ++value)
                for (int state = 0; state < 2 && passes; ++state)
                    passes = model.next(with(all, pin, value), state) == value;
            if (passes) {
                out.data = pin;
                out.side = all;
                found = true;
                break;
            }
        }
        if (found)
            break;
    }
    if (!found)
        throw Error(function.cell + ": no data input passes straight to the loop");

    // the output that shows the captured value, and the side on which it crosses after the edge
    Levels closed = with(with(out.side, function.clock, !out.open_level), out.data, 0);
    for (const auto& pin : function.outputs)
        if (model.output(pin, closed, 0) != model.output(pin, closed, 1)) {
            out.output = pin;
            break;
        }
    if (out.output.empty())
        throw Error(function.cell + ": no output shows the stored value");
    for (int edge = 0; edge < 2; ++edge) {
        int old_value = edge == fit::falling, new_value = !old_value;
        Levels after = with(with(out.side, function.clock, !out.open_level), out.data, new_value);
        Levels before = with(with(out.side, function.clock, out.open_level), out.data, new_value);
        int early = model.output(out.output, after, new_value);
        int late = model.output(out.output, after, old_value);
        int ahead = model.output(out.output, before, out.flip_flop ? old_value : new_value);
        if (early < 0 || late < 0 || ahead < 0 || early == late)
            throw Error(function.cell + ": " + out.output + " does not tell the captured value apart");
        out.early_high[edge] = early == 1;
        out.output_sign[edge] = early != ahead ? +1 : -1;
    }
    return out;
}

bool MetastabilityResult::gates_pass() const
{
    return offsets_check.pass && widths_check.pass && taus_pass && load_pass;
}

bool MetastabilityResult::passed() const { return residuals_pass && gates_pass(); }

namespace {

// one tau over both edges and sides, then T0 of each edge from the sweep's widths at the resolution times
// shown to the fit
void fit_sweep(MetastabilityResult& result)
{
    fit::require_monotonic(result.sweep);
    result.fit = fit::fit_tau(result.sweep);
    result.residuals_pass = fit::residuals_pass(result.fit);
    for (int edge = 0; edge < 2; ++edge) {
        std::vector<std::pair<double, double>> widths;
        for (const auto& [time_edge, time] : result.fit_times)
            if (time_edge == edge)
                widths.push_back({time, fit::distance_at(result.sweep, edge, fit::early, time)
                                            + fit::distance_at(result.sweep, edge, fit::late, time)});
        result.t0[edge] = fit::fit_t0(widths, result.fit.tau);
    }
    result.published = fit::published_edge(result.t0).first;
}

}

void judge(MetastabilityResult& result)
{
    fit_sweep(result);

    // unseen offsets, each pair that settled alike counting as a miss
    std::vector<fit::Resolution> finite;
    for (const auto& point : result.unseen)
        if (std::isfinite(point.time))
            finite.push_back(point);
    result.offsets_check = finite.empty() ? fit::Worst{std::nan(""), 0, false} : fit::check_unseen_offsets(result.fit, finite);
    result.offsets_check.pass = result.offsets_check.pass && !finite.empty() && finite.size() == result.unseen.size();

    // widths at the unseen resolution times
    std::vector<std::pair<double, double>> ratios;
    for (auto& width : result.widths) {
        width[2] = fit::predicted_width(result.t0[static_cast<int>(width[0])], result.fit.tau, width[1]);
        if (std::isfinite(width[3]))
            ratios.push_back({width[2], width[3]});
    }
    result.widths_check = ratios.empty() ? fit::Worst{std::nan(""), 0, false} : fit::check_width_ratios(ratios);
    result.widths_check.pass = result.widths_check.pass && !ratios.empty() && ratios.size() == result.widths.size();

    result.taus_pass = std::isfinite(result.divergence_tau) && fit::taus_agree(result.fit.tau, result.divergence_tau);
    result.load_pass = std::isfinite(result.small_load_width) && std::isfinite(result.large_load_width)
                       && fit::check_width_ratios({{result.large_load_width, result.small_load_width}}).pass;
}

MetastabilityResult measure_metastability(const Bench& bench, const Bench& reference,
                                          const recognise::Function& function, const LoopConditions& conditions,
                                          const MetastabilityLimits& limits)
{
    MetastabilityResult result;
    result.cell = bench.cell;
    result.stimulus = loop_stimulus(function);
    result.conditions = conditions;
    const auto& s = result.stimulus;
    std::vector<Edge> edges, replays, heavy;
    for (int edge = 0; edge < 2; ++edge) {
        edges.push_back({bench, s, conditions, edge, timeline_of(bench, s, conditions, edge)});
        replays.push_back({reference, s, conditions, edge, timeline_of(reference, s, conditions, edge)});

        // the largest load slows the output edge by nanoseconds, so its runs go on longer
        heavy.push_back(replays.back());
        heavy.back().time.stop += 4e-9;
    }
    auto name = [&](int edge) { return std::string(edge == fit::rising ? "rise" : "fall"); };
    auto title = [&](const Bench& b, const std::string& stage) { return b.cell + " " + b.corner.name + " " + stage; };

    // balance, undisturbed delay and floor pairs, both data edges at once
    std::vector<double> deltas = decades(limits.first_delta, limits.decades);
    std::vector<spice::Job> jobs;
    for (const auto& e : edges) {
        auto control = balance_control(e, spice::number(limits.low), spice::number(limits.high), limits.first_doublings,
                                       limits.steps + limits.first_doublings, 0, 0, "0");
        std::string vectors = "let load = " + spice::number(conditions.load) + "\nlet pairs = "
                              + std::to_string(deltas.size()) + "\n" + precise_vector("deltas", deltas);
        std::string stage = "balance_" + name(e.edge);
        jobs.push_back({stage, deck_of(e, "balance.sp", control, vectors, limits.largest_step, title(bench, stage), false)});
    }
    auto outcomes = spice::run(jobs, bench.pool);
    for (int edge = 0; edge < 2; ++edge) {
        const auto& r = outcomes[edge].results;
        auto& er = result.edges[edge];
        if (r.get("ends_agree") != 0)
            throw Error(bench.cell + ": the ends of the starting bracket settle alike on the " + name(edge)
                        + " data edge, in " + r.deck());
        if (r.get("unresolved") != 0)
            throw Error(bench.cell + ": a run ended between the rails, in " + r.deck());
        er.undisturbed = s.output_delay ? r.get("undisturbed") : 0;
        if (s.output_delay && er.undisturbed <= 0)
            throw Error(bench.cell + ": the undisturbed run shows no output edge, in " + r.deck());
        er.balance = r.get("balance_coarse") + r.get("balance_resid");
        er.bracket = r.get("bracket");
        er.steps = static_cast<int>(r.get("steps"));
        for (const auto& times : read_pairs(r, edges[edge], deltas, er.undisturbed)) {
            er.pairs.push_back(times.pair);
            er.levels.push_back(times.level);
        }
        er.level = er.levels.empty() ? -1 : er.levels.front();
        if (!(er.level > 0))
            throw Error(bench.cell + ": no output crossing sets the storage-node level, in " + r.deck());
        if (er.pairs.size() != deltas.size())
            throw Error(bench.cell + ": the floor pairs are incomplete, in " + r.deck());
        er.floor = fit::floor_of(er.pairs);
        er.window = fit::validity_window(er.pairs, er.floor, (1 - edges[edge].time.clock_fraction) * edges[edge].time.clock_ramp);
        result.runs += 3 + er.steps + 2 * static_cast<int>(deltas.size());
        for (const auto& pair : er.pairs)
            if (std::find(er.window.begin(), er.window.end(), pair.delta) != er.window.end()) {
                result.sweep.push_back({edge, fit::early, pair.delta, pair.early});
                result.sweep.push_back({edge, fit::late, pair.delta, pair.late});
            }
        if (er.window.size() < 2)
            throw Error(bench.cell + ": fewer than two decades inside the validity window on the " + name(edge)
                        + " data edge");
    }

    // the repeat with a perturbed step, from a thousand floors either side
    jobs.clear();
    for (const auto& e : edges) {
        const auto& er = result.edges[e.edge];
        double span = limits.repeat_span * er.floor.floor;
        auto control = balance_control(e, precise(er.balance - span), precise(er.balance + span), limits.doublings, 60,
                                       er.floor.floor / 4, 0.01, precise(er.balance));
        std::string vectors = "let load = " + spice::number(conditions.load) + "\nlet pairs = 0\n"
                              + precise_vector("deltas", {0});
        std::string stage = "repeat_" + name(e.edge);
        jobs.push_back({stage, deck_of(e, "balance.sp", control, vectors, limits.perturbed_step, title(bench, stage), false)});
    }
    outcomes = spice::run(jobs, bench.pool);
    for (int edge = 0; edge < 2; ++edge) {
        const auto& r = outcomes[edge].results;
        auto& er = result.edges[edge];
        er.repeat_found = r.get("ends_agree") == 0;
        er.repeat = r.get("balance_coarse") + r.get("balance_resid");
        result.runs += 3 + static_cast<int>(r.get("steps") + r.get("doublings"));
    }

    // nine resolution times an edge over the range both sides cover, every third left for the playback
    std::array<std::vector<double>, 2> unseen_times;
    for (int edge = 0; edge < 2; ++edge) {
        double low = -1e9, high = 1e9;
        for (int side : {fit::early, fit::late}) {
            double least = 1e9, most = -1e9;
            for (const auto& point : result.sweep)
                if (point.edge == edge && point.side == side) {
                    least = std::min(least, point.time);
                    most = std::max(most, point.time);
                }
            low = std::max(low, least);
            high = std::min(high, most);
        }
        const int count = 9;
        for (int k = 0; k < count; ++k) {
            double time = low + (high - low) * (0.05 + 0.9 * k / (count - 1));
            if (k % 3 == 2)
                unseen_times[edge].push_back(time);
            else
                result.fit_times.push_back({edge, time});
        }
    }
    fit_sweep(result);

    // playback on the reference netlist: undisturbed delay, the divergence pair and the unseen offsets of each
    // edge, and the balance of the published edge at the largest load
    jobs.clear();
    std::array<std::vector<double>, 2> unseen_deltas;
    for (const auto& e : replays) {
        const auto& er = result.edges[e.edge];
        for (std::size_t k = 0; k + 1 < er.window.size(); ++k)
            unseen_deltas[e.edge].push_back(std::sqrt(er.window[k] * er.window[k + 1]));
        double divergence = er.window.back();
        std::vector<Single> singles{{s.output_sign[e.edge] * e.time.far, conditions.load, -1, 0},
                                    {er.balance + divergence, conditions.load, -1, 1},
                                    {er.balance - divergence, conditions.load, -1, 2}};
        std::string stage = "playback_" + name(e.edge);
        jobs.push_back({stage, deck_of(e, "playback.sp", {}, singles_vectors(singles, conditions.load),
                                       limits.largest_step, title(reference, stage), true)});

        std::vector<double> loads(unseen_deltas[e.edge].size(), conditions.load);
        std::string vectors = "let load = " + spice::number(conditions.load) + "\nlet balance = " + precise(er.balance)
                              + "\nlet pairs = " + std::to_string(loads.size()) + "\n"
                              + precise_vector("deltas", unseen_deltas[e.edge]) + spice::vector_lines("loads", loads);
        stage = "unseen_" + name(e.edge);
        jobs.push_back({stage, deck_of(e, "resolution.sp", {}, vectors, limits.largest_step, title(reference, stage),
                                       false, er.level)});
    }
    {
        const auto& e = heavy[result.published];
        auto control = balance_control(e, spice::number(limits.low), spice::number(limits.high), limits.first_doublings,
                                       limits.steps + limits.first_doublings, 0, 0, "0");
        std::string vectors = "let load = " + spice::number(conditions.largest_load) + "\nlet pairs = 0\n"
                              + precise_vector("deltas", {0});
        std::string stage = "balance_largest_load_" + name(e.edge);
        jobs.push_back({stage, deck_of(e, "balance.sp", control, vectors, limits.largest_step, title(reference, stage),
                                       false)});
    }
    outcomes = spice::run(jobs, reference.pool);
    std::array<double, 2> reference_undisturbed{};
    bool divergence_straddles = true;
    std::vector<fit::Waveform> waves;
    for (int edge = 0; edge < 2; ++edge) {
        const auto& singles = outcomes[2 * edge];
        auto runs = read_singles(singles.results, 3);
        for (const auto* deck : {&outcomes[2 * edge], &outcomes[2 * edge + 1]})
            if (deck->results.get("unresolved") != 0)
                throw Error(reference.cell + ": a run ended between the rails, in " + deck->results.deck());
        reference_undisturbed[edge] = s.output_delay ? runs[0].out : 0;
        if (s.output_delay && runs[0].out <= 0)
            throw Error(reference.cell + ": the undisturbed run shows no output edge, in " + singles.results.deck());
        result.edges[edge].reference_undisturbed = reference_undisturbed[edge];
        double middle = middle_of(reference);
        if ((runs[1].final > middle) == (runs[2].final > middle))
            divergence_straddles = false;
        if (edge == result.published) {
            waves.push_back(read_wave(singles.folder + "/divergence_1.txt"));
            waves.push_back(read_wave(singles.folder + "/divergence_2.txt"));
        }

        const auto& pairs = outcomes[2 * edge + 1];
        auto times = read_pairs(pairs.results, replays[edge], unseen_deltas[edge], reference_undisturbed[edge]);
        for (const auto& t : times) {
            double nan = std::nan("");
            result.unseen.push_back({edge, fit::early, t.pair.delta, t.pair.opposite ? t.pair.early : nan});
            result.unseen.push_back({edge, fit::late, t.pair.delta, t.pair.opposite ? t.pair.late : nan});
        }
        result.runs += 3 + 2 * static_cast<int>(unseen_deltas[edge].size());
    }
    result.divergence_tau = divergence_straddles ? fit::divergence_tau(waves[0], waves[1]) : std::nan("");

    const auto& large = outcomes.back().results;
    if (large.get("ends_agree") != 0 || large.get("unresolved") != 0)
        throw Error(reference.cell + ": the balance at the largest load cannot be bisected, in " + large.deck());
    result.large_load_balance = large.get("balance_coarse") + large.get("balance_resid");
    result.runs += 3 + static_cast<int>(large.get("steps"));

    // window edges at the unseen resolution times, and at the load check's time on both loads
    std::vector<EdgeSearch> searches;
    for (int edge = 0; edge < 2; ++edge)
        for (double target : unseen_times[edge])
            for (int side : {fit::early, fit::late})
                searches.push_back(search_of(edge, side, target, conditions.load, reference_undisturbed[edge],
                                             result.edges[edge].balance, result.edges[edge].level));
    std::size_t load_searches = searches.size();
    {
        double least = 1e9, most = -1e9;
        for (const auto& [time_edge, time] : result.fit_times)
            if (time_edge == result.published) {
                least = std::min(least, time);
                most = std::max(most, time);
            }
        result.load_time = (least + most) / 2;
    }
    const auto& published = result.edges[result.published];
    for (int load = 0; load < 2; ++load)
        for (int side : {fit::early, fit::late})
            searches.push_back(search_of(result.published, side, result.load_time,
                                         load ? conditions.largest_load : conditions.load,
                                         reference_undisturbed[result.published],
                                         load ? result.large_load_balance : published.balance, published.level));
    for (auto& search : searches)
        search.distances.push_back(fit::distance_at(result.sweep, search.edge, search.side, search.target));

    for (int round = 0; round < limits.secant_rounds; ++round) {
        std::array<std::vector<Single>, 4> runs;
        std::array<std::vector<std::size_t>, 4> owners;
        for (std::size_t k = 0; k < searches.size(); ++k) {
            auto& search = searches[k];
            if (search.done || search.failed)
                continue;
            int sign = search.side == fit::early ? +1 : -1;
            double offset = search.balance + sign * search.distances.back();
            int group = 2 * search.edge + (search.load > conditions.load ? 1 : 0);
            runs[group].push_back({offset, search.load, search.level, 0});
            owners[group].push_back(k);
        }
        jobs.clear();
        std::vector<int> job_groups;
        for (int group = 0; group < 4; ++group) {
            if (runs[group].empty())
                continue;
            int edge = group / 2;
            const Edge& e = group % 2 ? heavy[edge] : replays[edge];
            std::string stage = "window_" + name(edge) + (group % 2 ? "_largest_load_" : "_") + std::to_string(round);
            jobs.push_back({stage, deck_of(e, "playback.sp", {}, singles_vectors(runs[group], conditions.load),
                                           limits.largest_step, title(reference, stage), false)});
            job_groups.push_back(group);
        }
        if (jobs.empty())
            break;
        auto done = spice::run(jobs, reference.pool);
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            int group = job_groups[j];
            int edge = group / 2;
            auto singles = read_singles(done[j].results, runs[group].size());
            if (done[j].results.get("unresolved") != 0)
                throw Error(reference.cell + ": a run ended between the rails, in " + done[j].results.deck());
            result.runs += static_cast<int>(singles.size());
            for (std::size_t i = 0; i < singles.size(); ++i) {
                auto& search = searches[owners[group][i]];
                bool early = (singles[i].final > middle_of(reference)) == s.early_high[edge];
                double crossing = singles[i].level;
                if (early != (search.side == fit::early)) {
                    search.failed = true;
                    search.reason = "the run at the window edge settled on the other side of the balance";
                } else if (crossing < 0) {
                    search.failed = true;
                    search.reason = "the run at the window edge shows no crossing to time";
                } else {
                    search.times.push_back(crossing - search.undisturbed);
                }
            }
        }

        // secant step in ln distance, the first from the fitted slope
        for (auto& search : searches) {
            if (search.done || search.failed || search.times.size() != search.distances.size())
                continue;
            double t = search.times.back();
            double x = std::log(search.distances.back());
            double slope = -result.fit.tau;
            if (search.times.size() >= 2) {
                double dt = t - search.times[search.times.size() - 2];
                double dx = x - std::log(search.distances[search.distances.size() - 2]);
                if (dx != 0 && dt / dx < 0)
                    slope = dt / dx;
            }
            double next = std::exp(x + (search.target - t) / slope);
            if (std::abs(t - search.target) < limits.secant_tolerance) {
                search.done = true;
                search.found = next;
                continue;
            }

            // near the floor the step falls below what the runs resolve: the closest run within the stall
            // tolerance is kept
            if (std::abs(next / search.distances.back() - 1) < 1e-4) {
                if (!keep_closest(search, limits.stall_tolerance)) {
                    search.failed = true;
                    search.reason = "the search stalled more than 1 ps from its resolution time";
                }
                continue;
            }
            search.distances.push_back(next);
        }
    }

    // near the floor the runs jump by picoseconds between neighbouring offsets, and the search may circle: the
    // closest run is kept when it lies within the stall tolerance
    for (auto& search : searches)
        if (!search.done && !search.failed && !search.times.empty())
            keep_closest(search, limits.stall_tolerance);

    // widths from the edges found
    for (std::size_t k = 0; k + 1 < load_searches; k += 2) {
        const auto& early = searches[k];
        const auto& late = searches[k + 1];
        double direct = early.done && late.done ? early.found + late.found : std::nan("");
        result.widths.push_back({static_cast<double>(early.edge), early.target, 0, direct});
    }
    const auto& small_early = searches[load_searches];
    const auto& small_late = searches[load_searches + 1];
    const auto& large_early = searches[load_searches + 2];
    const auto& large_late = searches[load_searches + 3];
    result.small_load_width = small_early.done && small_late.done ? small_early.found + small_late.found : std::nan("");
    result.large_load_width = large_early.done && large_late.done ? large_early.found + large_late.found : std::nan("");
    for (const auto& search : searches)
        if (search.failed || !search.done)
            result.notes.push_back("window edge at " + std::to_string(search.target * 1e12) + " ps on the "
                                   + name(search.edge) + " edge, " + (search.side == fit::early ? "early" : "late")
                                   + " side: " + (search.failed ? search.reason : "not found within the rounds"));
    if (!divergence_straddles)
        result.notes.push_back("the divergence pair settled alike on the reference netlist");
    judge(result);
    return result;
}

}

namespace settle::measure {

namespace {

std::string edge_word(int edge) { return edge == fit::rising ? "rise" : "fall"; }
std::string side_word(int side) { return side == fit::early ? "early" : "late"; }

int edge_of(const std::string& word, const std::string& where)
{
    if (word == "rise")
        return fit::rising;
    if (word == "fall")
        return fit::falling;
    throw Error(where + ": no data edge \"" + word + "\"");
}

int side_of(const std::string& word, const std::string& where)
{
    if (word == "early")
        return fit::early;
    if (word == "late")
        return fit::late;
    throw Error(where + ": no side \"" + word + "\"");
}

}

std::string metastability_lines(const MetastabilityResult& r)
{
    std::ostringstream out;
    out.precision(17);
    const auto& c = r.conditions;
    out << "metastability_loop " << r.stimulus.nodes[0] << " " << r.stimulus.nodes[1] << " data " << r.stimulus.data
        << " output " << r.stimulus.output << "\n";
    out << "metastability_conditions related_slew " << c.related_slew << " constrained_slew " << c.constrained_slew
        << " load " << c.load << " largest_load " << c.largest_load << "\n";
    for (int edge = 0; edge < 2; ++edge) {
        const auto& e = r.edges[edge];
        out << "metastability_balance " << edge_word(edge) << " " << e.balance << " bracket " << e.bracket << " steps "
            << e.steps << " floor " << e.floor.floor << " tau_estimate " << e.floor.tau_estimate << " repeat "
            << (e.repeat_found ? "found" : "outside") << " " << e.repeat << " undisturbed " << e.undisturbed
            << " reference_undisturbed " << e.reference_undisturbed << " level " << e.level << "\n";
        for (std::size_t k = 0; k < e.pairs.size(); ++k)
            out << "metastability_pair " << edge_word(edge) << " " << e.pairs[k].delta << " "
                << (e.pairs[k].opposite ? "opposite" : "alike") << " " << e.pairs[k].early << " " << e.pairs[k].late
                << " level " << e.levels[k] << "\n";
    }
    for (const auto& point : r.sweep)
        out << "metastability_sweep " << edge_word(point.edge) << " " << side_word(point.side) << " " << point.distance
            << " " << point.time << "\n";
    for (const auto& point : r.unseen)
        out << "metastability_unseen " << edge_word(point.edge) << " " << side_word(point.side) << " "
            << point.distance << " " << point.time << "\n";
    for (const auto& [edge, time] : r.fit_times)
        out << "metastability_fit_time " << edge_word(edge) << " " << time << "\n";
    for (const auto& width : r.widths)
        out << "metastability_width " << edge_word(static_cast<int>(width[0])) << " " << width[1] << " predicted "
            << width[2] << " direct " << width[3] << "\n";
    out << "metastability_divergence_tau " << r.divergence_tau << "\n";
    out << "metastability_largest_load_balance " << r.large_load_balance << "\n";
    out << "metastability_load_check " << r.load_time << " small " << r.small_load_width << " large "
        << r.large_load_width << "\n";
    for (const auto& note : r.notes)
        out << "metastability_note " << note << "\n";
    out << "metastability_tau " << r.fit.tau << " worst_residual " << r.fit.worst_residual << "\n";
    out << "metastability_t0 " << r.t0[r.published] << " edge " << edge_word(r.published) << " other "
        << r.t0[1 - r.published] << "\n";
    out << "metastability_gates residuals " << (r.residuals_pass ? "pass" : "miss") << " unseen_offsets "
        << r.offsets_check.value << " " << (r.offsets_check.pass ? "pass" : "miss") << " widths "
        << r.widths_check.value << " " << (r.widths_check.pass ? "pass" : "miss") << " divergence "
        << (r.taus_pass ? "pass" : "miss") << " load " << (r.load_pass ? "pass" : "miss") << "\n";
    out << "metastability_runs " << r.runs << "\n";
    return out.str();
}

MetastabilityResult read_metastability(const std::string& text, const std::string& source)
{
    MetastabilityResult r;
    std::istringstream in(text);
    std::string line;
    int line_number = 0;
    std::map<std::string, int> seen;
    std::array<int, 2> balances{};
    const std::vector<std::string> known{"metastability_loop", "metastability_conditions", "metastability_balance",
                                         "metastability_pair", "metastability_sweep", "metastability_unseen",
                                         "metastability_fit_time", "metastability_width",
                                         "metastability_divergence_tau", "metastability_largest_load_balance",
                                         "metastability_load_check", "metastability_note", "metastability_tau",
                                         "metastability_t0", "metastability_gates", "metastability_runs"};
    const std::vector<std::string> once{"metastability_loop", "metastability_conditions",
                                        "metastability_divergence_tau", "metastability_largest_load_balance",
                                        "metastability_load_check", "metastability_tau", "metastability_t0",
                                        "metastability_gates", "metastability_runs"};
    while (std::getline(in, line)) {
        ++line_number;
        if (line.rfind("metastability_", 0) != 0)
            continue;
        std::string where = source + ":" + std::to_string(line_number);
        std::istringstream fields(line);
        std::string key, word, edge_text, side_text;
        fields >> key;
        if (std::find(known.begin(), known.end(), key) == known.end())
            throw Error(where + ": unknown line " + key);
        if (++seen[key] > 1 && std::find(once.begin(), once.end(), key) != once.end())
            throw Error(where + ": " + key + " again");
        auto number = [&]() {
            std::string value;
            if (!(fields >> value))
                throw Error(where + ": line ends early");
            if (value == "nan" || value == "-nan")
                return std::nan("");
            try {
                std::size_t used = 0;
                double parsed = std::stod(value, &used);
                if (used != value.size())
                    throw Error(where + ": not a number: " + value);
                return parsed;
            } catch (const std::logic_error&) {
                throw Error(where + ": not a number: " + value);
            }
        };
        auto skip = [&](const std::string& expected) {
            if (!(fields >> word) || word != expected)
                throw Error(where + ": expected " + expected);
        };
        bool whole = true;
        if (key == "metastability_conditions") {
            skip("related_slew");
            r.conditions.related_slew = number();
            skip("constrained_slew");
            r.conditions.constrained_slew = number();
            skip("load");
            r.conditions.load = number();
            skip("largest_load");
            r.conditions.largest_load = number();
        } else if (key == "metastability_balance") {
            fields >> edge_text;
            int edge = edge_of(edge_text, where);
            if (++balances[edge] > 1)
                throw Error(where + ": a second balance of the " + edge_text + " edge");
            auto& e = r.edges[edge];
            e.balance = number();
            skip("bracket");
            e.bracket = number();
            skip("steps");
            double steps = number();
            if (!(steps >= 0 && steps < 1000))
                throw Error(where + ": steps out of range");
            e.steps = static_cast<int>(steps);
            skip("floor");
            e.floor.floor = number();
            skip("tau_estimate");
            e.floor.tau_estimate = number();
            skip("repeat");
            if (!(fields >> word) || (word != "found" && word != "outside"))
                throw Error(where + ": expected found or outside");
            e.repeat_found = word == "found";
            e.repeat = number();
            skip("undisturbed");
            e.undisturbed = number();
            skip("reference_undisturbed");
            e.reference_undisturbed = number();
            skip("level");
            e.level = number();
        } else if (key == "metastability_sweep" || key == "metastability_unseen") {
            fields >> edge_text >> side_text;
            fit::Resolution point{edge_of(edge_text, where), side_of(side_text, where), 0, 0};
            point.distance = number();
            point.time = number();
            (key == "metastability_sweep" ? r.sweep : r.unseen).push_back(point);
        } else if (key == "metastability_fit_time") {
            fields >> edge_text;
            int edge = edge_of(edge_text, where);
            r.fit_times.push_back({edge, number()});
        } else if (key == "metastability_width") {
            fields >> edge_text;
            double edge = edge_of(edge_text, where);
            double time = number();
            skip("predicted");
            number();
            skip("direct");
            r.widths.push_back({edge, time, 0, number()});
        } else if (key == "metastability_divergence_tau") {
            r.divergence_tau = number();
        } else if (key == "metastability_largest_load_balance") {
            r.large_load_balance = number();
        } else if (key == "metastability_load_check") {
            r.load_time = number();
            skip("small");
            r.small_load_width = number();
            skip("large");
            r.large_load_width = number();
        } else if (key == "metastability_loop") {
            if (!(fields >> r.stimulus.nodes[0] >> r.stimulus.nodes[1]))
                throw Error(where + ": line ends early");
            whole = false;
        } else if (key == "metastability_runs") {
            r.runs = static_cast<int>(number());
        } else {
            // pairs, notes and the results of the fit are read again by judge or are for people
            whole = false;
        }
        if (whole && fields >> word)
            throw Error(where + ": more than expected: " + word);
    }

    // every part, with as many points on each edge and side as the sweep gives
    for (const auto& key : {"metastability_conditions", "metastability_divergence_tau", "metastability_load_check"})
        if (!seen.count(key))
            throw Error(source + ": no " + key + " line");
    if (balances != std::array<int, 2>{1, 1})
        throw Error(source + ": the balance of each data edge is missing");
    for (int edge = 0; edge < 2; ++edge) {
        std::size_t times = 0, widths = 0;
        for (const auto& [time_edge, time] : r.fit_times)
            times += time_edge == edge;
        for (const auto& width : r.widths)
            widths += static_cast<int>(width[0]) == edge;
        if (times != 6 || widths != 3)
            throw Error(source + ": " + edge_word(edge) + " edge: six resolution times of the fit and three widths "
                        "are needed");
        for (int side : {fit::early, fit::late}) {
            std::size_t sweep = 0, unseen = 0;
            for (const auto& point : r.sweep)
                sweep += point.edge == edge && point.side == side;
            for (const auto& point : r.unseen)
                unseen += point.edge == edge && point.side == side;
            if (sweep < 2 || unseen + 1 != sweep)
                throw Error(source + ": " + edge_word(edge) + " edge, " + side_word(side) + " side: "
                            + std::to_string(sweep) + " sweep points and " + std::to_string(unseen)
                            + " unseen ones, one fewer unseen than sweep points are needed");
        }
    }
    return r;
}

}
