#include "measure/metastability_steps.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

namespace settle::measure {

namespace {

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
        << " output " << r.stimulus.output << " timed " << (r.stimulus.output_delay ? "output_crossing" : "half_supply")
        << "\n";
    out << "metastability_conditions related_slew " << c.related_slew << " constrained_slew " << c.constrained_slew
        << " load " << c.load << " largest_load " << c.largest_load << "\n";
    for (int edge = 0; edge < 2; ++edge) {
        const auto& e = r.edges[edge];
        out << "metastability_balance " << edge_word(edge) << " " << e.balance << " bracket " << e.bracket << " steps "
            << e.steps << " floor " << e.floor.floor << " tau_estimate " << e.floor.tau_estimate << " repeat "
            << (e.repeat_found ? "found" : "outside") << " " << e.repeat << " undisturbed " << e.undisturbed
            << " reference_undisturbed " << e.reference_undisturbed << " level " << e.level << " output_stage "
            << e.output_stage << " second_balance " << (e.second_found ? "found" : "outside") << " "
            << e.second_balance << "\n";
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
    for (const auto& point : r.repeats)
        out << "metastability_repeat_point " << edge_word(point.edge) << " " << side_word(point.side) << " "
            << point.distance << " first " << point.first << " repeat " << point.repeat << "\n";
    for (const auto& point : r.outputs)
        out << "metastability_output " << edge_word(point.edge) << " " << side_word(point.side) << " "
            << point.distance << " crossing " << point.crossing << " difference " << point.difference << "\n";
    for (const auto& [edge, time] : r.fit_times)
        out << "metastability_fit_time " << edge_word(edge) << " " << time << "\n";
    for (const auto& width : r.widths)
        out << "metastability_width " << edge_word(static_cast<int>(width[0])) << " " << width[1] << " predicted "
            << width[2] << " direct " << width[3] << "\n";
    out << "metastability_divergence_tau " << r.divergence_tau << "\n";
    out << "metastability_largest_load_balance " << r.large_load_balance << " undisturbed "
        << r.large_load_undisturbed << " level " << r.large_load_level << "\n";
    out << "metastability_load_check " << r.load_time << " small " << r.small_load_width << " large "
        << r.large_load_width << "\n";
    for (const auto& note : r.notes)
        out << "metastability_note " << note << "\n";
    for (int edge : {fit::rising, fit::falling})
        out << "metastability_tau " << edge_word(edge) << " " << r.fits[edge].tau << " worst_residual "
            << r.fits[edge].worst_residual << " t0 " << r.t0[edge] << " output_stage " << r.edges[edge].output_stage
            << "\n";
    for (const auto& point : r.outputs)
        out << "metastability_output_timing " << edge_word(point.edge) << " " << side_word(point.side) << " "
            << point.distance << " time " << point.time << " predicted "
            << (r.fits[point.edge].points
                    ? fit::predicted_time(r.fits[point.edge], point.edge, point.side, point.distance)
                    : std::nan("")) << " "
            << (point.grows ? "gated" : "listed") << " difference " << point.difference << "\n";
    out << "metastability_envelope tau " << r.envelope.tau << " " << edge_word(r.envelope.tau_edge) << " t0 "
        << r.envelope.t0 << " " << edge_word(r.envelope.t0_edge) << "\n";
    out << "metastability_gates residuals " << (r.residuals_pass ? "pass" : "miss") << " unseen_offsets "
        << r.offsets_check.value << " " << (r.offsets_check.pass ? "pass" : "miss") << " widths "
        << r.widths_check.value << " " << (r.widths_check.pass ? "pass" : "miss") << " divergence "
        << (r.taus_pass ? "pass" : "miss") << " load " << (r.load_pass ? "pass" : "miss") << " repeat "
        << r.repeat_check.value << " " << (r.repeat_check.pass ? "pass" : "miss") << " second_balance "
        << r.second_check.value << " " << (r.second_check.pass ? "pass" : "miss") << " output_timing "
        << r.output_check.value << " " << (r.output_check.pass ? "pass" : "miss") << "\n";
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
                                         "metastability_envelope", "metastability_gates", "metastability_runs",
                                         "metastability_repeat_point", "metastability_output",
                                         "metastability_output_timing"};
    const std::vector<std::string> once{"metastability_loop", "metastability_conditions",
                                        "metastability_divergence_tau", "metastability_largest_load_balance",
                                        "metastability_load_check", "metastability_envelope",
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
            skip("output_stage");
            e.output_stage = number();
            skip("second_balance");
            if (!(fields >> word) || (word != "found" && word != "outside"))
                throw Error(where + ": expected found or outside");
            e.second_found = word == "found";
            e.second_balance = number();
        } else if (key == "metastability_repeat_point") {
            fields >> edge_text >> side_text;
            RepeatPoint point;
            point.edge = edge_of(edge_text, where);
            point.side = side_of(side_text, where);
            point.distance = number();
            skip("first");
            point.first = number();
            skip("repeat");
            point.repeat = number();
            r.repeats.push_back(point);
        } else if (key == "metastability_output") {
            fields >> edge_text >> side_text;
            OutputPoint point;
            point.edge = edge_of(edge_text, where);
            point.side = side_of(side_text, where);
            point.distance = number();
            skip("crossing");
            point.crossing = number();
            skip("difference");
            point.difference = number();
            r.outputs.push_back(point);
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
            skip("undisturbed");
            r.large_load_undisturbed = number();
            skip("level");
            r.large_load_level = number();
        } else if (key == "metastability_load_check") {
            r.load_time = number();
            skip("small");
            r.small_load_width = number();
            skip("large");
            r.large_load_width = number();
        } else if (key == "metastability_loop") {
            if (!(fields >> r.stimulus.nodes[0] >> r.stimulus.nodes[1]))
                throw Error(where + ": line ends early");
            skip("data");
            if (!(fields >> r.stimulus.data))
                throw Error(where + ": line ends early");
            skip("output");
            if (!(fields >> r.stimulus.output))
                throw Error(where + ": line ends early");
            skip("timed");
            if (!(fields >> word) || (word != "output_crossing" && word != "half_supply"))
                throw Error(where + ": expected output_crossing or half_supply");
            r.stimulus.output_delay = word == "output_crossing";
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
    for (const auto& key : {"metastability_conditions", "metastability_divergence_tau", "metastability_load_check",
                            "metastability_largest_load_balance"})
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
            std::size_t sweep = 0, unseen = 0, repeats = 0, outputs = 0;
            for (const auto& point : r.sweep)
                sweep += point.edge == edge && point.side == side;
            for (const auto& point : r.unseen)
                unseen += point.edge == edge && point.side == side;
            for (const auto& point : r.repeats)
                repeats += point.edge == edge && point.side == side;
            for (const auto& point : r.outputs)
                outputs += point.edge == edge && point.side == side;
            if (sweep < 2 || unseen + 1 != sweep)
                throw Error(source + ": " + edge_word(edge) + " edge, " + side_word(side) + " side: "
                            + std::to_string(sweep) + " sweep points and " + std::to_string(unseen)
                            + " unseen ones, one fewer unseen than sweep points are needed");
            if (repeats != std::min<std::size_t>(sweep, 3) || outputs != unseen)
                throw Error(source + ": " + edge_word(edge) + " edge, " + side_word(side) + " side: "
                            + std::to_string(repeats) + " repeated sweep points and " + std::to_string(outputs)
                            + " output crossings, where three (or each sweep point, if fewer) and one an unseen "
                              "offset are needed");
        }
    }
    return r;
}

}
