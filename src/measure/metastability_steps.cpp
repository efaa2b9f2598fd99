#include "measure/metastability_steps.hpp"

#include <cstdio>
#include <sstream>

#include "spice/deck.hpp"

namespace settle::measure {

namespace {

Timeline timeline_of(const Bench& bench, const LoopStimulus& stimulus, const LoopConditions& conditions, int edge)
{
    const auto& t = bench.thresholds;
    Timeline out;
    out.clock_ramp = full_ramp(conditions.related_slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    out.data_ramp = full_ramp(conditions.constrained_slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    bool closing_rises = !stimulus.open_level;
    out.clock_fraction = closing_rises ? t.input_rise : 1 - t.input_fall;
    out.opening_fraction = closing_rises ? 1 - t.input_fall : t.input_rise;
    out.data_fraction = edge == fit::rising ? t.input_rise : 1 - t.input_fall;

    double settled = 0.2e-9;
    if (stimulus.flip_flop) {
        out.capture = settled;
        out.release = out.capture + out.clock_ramp + 0.5e-9;
        settled = out.release + out.clock_ramp;
    }
    out.far = 1e-9 + out.clock_ramp;
    if (stimulus.slave) {
        // the data settles in the master 0.3 ns ahead of the opening clock ramp of the far run
        out.data_start = settled + 0.3e-9;
        out.close = out.data_start + out.data_ramp + 0.3e-9 + out.opening_fraction * out.clock_ramp + out.far;
    } else {
        double far_edge = settled + 0.3e-9 + out.data_ramp;
        out.close = far_edge + out.far;
    }

    // A slave loop can resolve far more slowly than its master: on dfrtp_4 its decade growth is about 376 ps
    // against 180 ps, and 4 ns after the closing edge left its floor pairs between the rails.
    out.stop = out.close + (stimulus.slave ? 8e-9 : 4e-9);
    return out;
}

std::string pwl_point(double time, bool level)
{
    return spice::number(time) + " " + (level ? "'vdd'" : "0");
}

std::string unit_ramp(const std::string& elapsed, double ramp)
{
    return "min(max((" + elapsed + ")/" + spice::number(ramp) + ", 0), 1)";
}

// A slave's clock: the preceding cycle, then a pulse whose opening edge crosses its threshold coarse + resid ahead
// of the fixed closing edge. The pulse is the lesser of its two ramps, so that a pulse shorter than a ramp is a
// runt that still crosses the threshold exactly there.
std::string slave_clock(const std::string& clock, const Timeline& tl, bool open)
{
    double ramp = tl.clock_ramp;
    std::string opening = "time - " + spice::number(tl.close - tl.opening_fraction * ramp) + " + coarse + resid";
    std::string closing = "time - " + spice::number(tl.close - tl.clock_fraction * ramp);
    std::string pulse = unit_ramp("time - " + spice::number(tl.capture), ramp) + " - "
                        + unit_ramp("time - " + spice::number(tl.release), ramp) + " + min("
                        + unit_ramp(opening, ramp) + ", 1 - " + unit_ramp(closing, ramp) + ")";
    return "b_" + clock + " " + clock + " 0 v = 'vdd*" + (open ? "(" + pulse + ")" : "(1 - (" + pulse + "))") + "'\n";
}

// the output threshold in the direction that the output side takes
double output_threshold(const Edge& e)
{
    bool early_high = e.stimulus.early_high[e.edge];
    bool high = e.stimulus.output_sign[e.edge] > 0 ? early_high : !early_high;
    const auto& t = e.bench.thresholds;
    return (high ? t.output_rise : t.output_fall) * e.bench.corner.vdd;
}

}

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

LoopEdges loop_edges(const Bench& bench, const Bench& reference, const LoopStimulus& stimulus,
                     const LoopConditions& conditions)
{
    LoopEdges out;
    for (int edge = 0; edge < 2; ++edge) {
        out.edges.push_back({bench, stimulus, conditions, edge, timeline_of(bench, stimulus, conditions, edge)});
        out.replays.push_back(
            {reference, stimulus, conditions, edge, timeline_of(reference, stimulus, conditions, edge)});

        // the largest load slows the output edge by nanoseconds, so its runs go on longer
        out.heavy.push_back(out.replays.back());
        out.heavy.back().time.stop += 4e-9;
    }
    return out;
}

std::string deck_of(const Edge& e, const std::string& control_name, const std::map<std::string, std::string>& control,
                    const std::string& vectors, double largest, const std::string& title, bool write, double level)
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
    if (s.slave) {
        sources << slave_clock(clock, tl, open);
        sources << "v_" << s.data << " " << s.data << " 0 pwl(" << pwl_point(0, old_level) << " "
                << pwl_point(tl.data_start, old_level) << " " << pwl_point(tl.data_start + tl.data_ramp, !old_level)
                << ")\n";
    } else {
        sources << "v_" << clock << " " << clock << " 0 pwl(" << pwl_point(0, open);
        if (s.flip_flop)
            sources << " " << pwl_point(tl.capture, open) << " " << pwl_point(tl.capture + tl.clock_ramp, !open)
                    << " " << pwl_point(tl.release, !open) << " " << pwl_point(tl.release + tl.clock_ramp, open);
        double closing = tl.close - tl.clock_fraction * tl.clock_ramp;
        sources << " " << pwl_point(closing, open) << " " << pwl_point(closing + tl.clock_ramp, !open) << ")\n";

        // data, its threshold crossing coarse + resid ahead of the closing edge
        std::string start = spice::number(tl.close - tl.data_fraction * tl.data_ramp);
        std::string ramp = unit_ramp("time - " + start + " + coarse + resid", tl.data_ramp);
        sources << "b_" << s.data << " " << s.data << " 0 v = 'vdd*" << (old_level ? "(1 - " + ramp + ")" : ramp)
                << "'\n";
    }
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

std::map<std::string, std::string> starting_bracket(const Edge& e, const MetastabilityLimits& limits)
{
    return balance_control(e, spice::number(limits.low), spice::number(limits.high), limits.first_doublings,
                           limits.steps + limits.first_doublings, 0, 0, "0");
}

spice::Job balance_job(const Edge& e, const std::string& stage, const std::map<std::string, std::string>& control,
                       double load, std::size_t pairs, const std::vector<double>& deltas, double largest, double level)
{
    std::string vectors = "let load = " + spice::number(load) + "\nlet pairs = " + std::to_string(pairs) + "\n"
                          + precise_vector("deltas", deltas);
    return {stage, deck_of(e, "balance.sp", control, vectors, largest, stage_title(e.bench, stage), false, level)};
}

double fixed_level(const Edge& e) { return e.stimulus.output_delay ? -1 : middle_of(e.bench); }

void require_level_reached(const Edge& e, double difference, double level, const std::string& deck)
{
    if (difference >= level)
        return;
    std::ostringstream text;
    text.precision(4);
    text << e.bench.cell << ": the storage nodes " << e.stimulus.nodes[0] << " and " << e.stimulus.nodes[1] << " end "
         << difference << " V apart in a settled run, short of half the supply (" << level << " V) at which the "
         << edge_word(e.edge) << " data edge is timed, in " << deck;
    throw Error(text.str());
}

spice::Job pairs_job(const Edge& e, const std::string& stage, double balance, const std::vector<double>& deltas,
                     double load, double level, double largest)
{
    std::vector<double> loads(deltas.size(), load);
    std::string vectors = "let load = " + spice::number(load) + "\nlet balance = " + precise(balance) + "\nlet pairs = "
                          + std::to_string(deltas.size()) + "\n" + precise_vector("deltas", deltas)
                          + spice::vector_lines("loads", loads);
    return {stage, deck_of(e, "resolution.sp", {}, vectors, largest, stage_title(e.bench, stage), false, level)};
}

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
        int first_side = early_first ? 0 : 1;
        times.out[first_side] = results.get("first_out" + index);
        times.difference[first_side] = results.get("first_dout" + index);
        times.out[1 - first_side] = results.get("second_out" + index);
        times.difference[1 - first_side] = results.get("second_dout" + index);
        out.push_back(times);
    }
    return out;
}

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

}
