#include "views/datasheet.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "fit/metastability.hpp"
#include "views/accuracy.hpp"

namespace settle::views {

namespace {

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string scientific(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.3g", value);
    return text;
}

const char* edge_name(int edge) { return edge == fit::rising ? "rising" : "falling"; }

// a table in list-table form
std::string table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows)
{
    std::ostringstream out;
    out << ".. list-table::\n   :header-rows: 1\n\n";
    auto row = [&](const std::vector<std::string>& cells) {
        for (std::size_t k = 0; k < cells.size(); ++k)
            out << (k == 0 ? "   * - " : "     - ") << cells[k] << "\n";
    };
    row(header);
    for (const auto& cells : rows)
        row(cells);
    return out.str() + "\n";
}

std::string title(const std::string& text, char rule)
{
    return text + "\n" + std::string(text.size(), rule) + "\n\n";
}

}

double allowed_resolution(const DatasheetInput& input, int edge, const fit::Clocking& clocking)
{
    fit::high_time(clocking);
    return 1 / clocking.clock - input.output_delay[edge] - input.setup[edge];
}

std::optional<double> edge_mtbf(const DatasheetInput& input, int edge, const fit::Clocking& clocking, int stages)
{
    double resolution = allowed_resolution(input, edge, clocking);
    if (resolution < 0)
        return 0.0;
    const auto& master = input.master[edge];
    double slave_tau = master.tau;
    if (input.flip_flop) {
        // the slave loop is needed only where t_r runs past the clock's high time
        if (resolution > fit::high_time(clocking)) {
            if (!input.slave)
                return std::nullopt;
            slave_tau = (*input.slave)[edge].tau;
        }
    }
    // a latch or clock gate holds with its one loop for the whole t_r, its tau standing for the slave's as well
    return fit::mtbf(resolution, stages, clocking, master.tau, slave_tau, master.t0);
}

std::string datasheet_text(const DatasheetInput& input)
{
    std::ostringstream out;
    out << title(input.cell + " at " + input.corner, '=');
    out << "The figures come from " << input.run << ". Times are in ps unless a column says otherwise.\n\n";

    // loops
    out << title("Metastability", '-');
    std::vector<std::vector<std::string>> rows;
    for (int edge : {fit::rising, fit::falling}) {
        const auto& m = input.master[edge];
        rows.push_back({input.flip_flop ? "master" : "storage", edge_name(edge), fixed(m.tau * 1e12, 3),
                        fixed(m.divergence_tau * 1e12, 3), fixed(m.t0 * 1e12, 3),
                        fixed(m.least_time * 1e9, 3) + " to " + fixed(m.most_time * 1e9, 3),
                        fixed(m.balance * 1e12, 3), scientific(m.floor)});
    }
    if (input.flip_flop) {
        for (int edge : {fit::rising, fit::falling}) {
            if (input.slave) {
                const auto& s = (*input.slave)[edge];
                rows.push_back({"slave", edge_name(edge), fixed(s.tau * 1e12, 3), fixed(s.divergence_tau * 1e12, 3),
                                fixed(s.t0 * 1e12, 3),
                                fixed(s.least_time * 1e9, 3) + " to " + fixed(s.most_time * 1e9, 3),
                                fixed(s.balance * 1e12, 3), scientific(s.floor)});
            } else {
                std::string cell = input.slave_misses.empty() ? "not measured" : "misses its checks";
                rows.push_back({"slave", edge_name(edge), cell, cell, cell, cell, cell, cell});
            }
        }
    }
    out << table({"Loop", "Data edge", "Tau, fit", "Tau, divergence", "T0", "Fit's t_r (ns)", "Balance",
                  "Floor (s)"},
                 rows);
    if (!input.slave_misses.empty())
        out << "The slave loop was measured and misses " << input.slave_misses
            << ", so none of its figures is used.\n\n";
    out << "T0 holds at a load of " << fixed(input.sweep_load * 1e12, 4) << " pF and clock and data slews of "
        << fixed(input.clock_slew * 1e12, 1) << " and " << fixed(input.data_slew * 1e12, 1)
        << " ps, for the data edge named. The balance is the data's offset ahead of the closing edge. ";
    if (input.in_liberty)
        out << "The Liberty carries the envelope of the two edges: tau " << fixed(input.envelope_tau * 1e12, 3)
            << " ps of the " << edge_name(input.envelope_tau_edge) << " edge and T0 "
            << fixed(input.envelope_t0 * 1e12, 3) << " ps of the " << edge_name(input.envelope_t0_edge) << " edge.\n\n";
    else
        out << "The loop misses a check, so the Liberty carries no figures of it.\n\n";
    if (!input.flip_flop)
        out << "The resolution time is counted from the closing edge to half the supply on the storage nodes. The "
               "output stage adds "
            << fixed(input.output_delay[0] * 1e12, 1) << " ps after a rising and "
            << fixed(input.output_delay[1] * 1e12, 1) << " ps after a falling data edge at the user's load of "
            << fixed(input.user_load * 1e12, 4) << " pF.\n\n";

    // constraints
    if (!input.pass_fail.empty()) {
        out << title("Setup and hold", '-');
        std::vector<std::vector<std::string>> checks;
        for (const auto& p : input.pass_fail)
            checks.push_back({p.pin, p.related, p.type, p.edge, fixed(p.value * 1e12, 3)});
        out << "Pass-fail values at the middle slew pair, where the output is last correct.\n\n"
            << table({"Pin", "Related pin", "Check", "Data edge", "Value"}, checks);
    }

    // MTBF
    out << title("MTBF", '-');
    out << "A stage allows the clock period less the " << (input.flip_flop ? "clock-to-output delay" : "output stage")
        << " at a load of " << fixed(input.user_load * 1e12, 4)
        << " pF and the next stage's setup time. MTBF = exp(stages (min(t_r, t_h) / tau_master + max(t_r - t_h, 0) / "
           "tau_slave)) / (T0 f_clock f_data), with t_h the clock's high time"
        << (input.flip_flop ? "" : " (a latch or clock gate keeps its one loop for the whole t_r)")
        << ". Each row takes the data edge that fails more often.\n\n";
    std::vector<std::vector<std::string>> mtbf_rows;
    for (const auto& clocking : input.clocks) {
        for (int stages = 1; stages <= 3; ++stages) {
            std::optional<double> worst;
            int worst_edge = fit::rising;
            bool unknown = false, outside = false;
            double resolution = 0;
            for (int edge : {fit::rising, fit::falling}) {
                auto value = edge_mtbf(input, edge, clocking, stages);
                if (!value) {
                    unknown = true;
                    continue;
                }
                if (!worst || *value < *worst) {
                    worst = value;
                    worst_edge = edge;
                }
            }
            resolution = allowed_resolution(input, worst_edge, clocking);
            const auto& m = input.master[worst_edge];
            outside = resolution < m.least_time || resolution > m.most_time;
            std::string figure = unknown ? (input.slave_misses.empty() ? "needs the slave loop, not measured"
                                                                       : "needs the slave loop, which misses its checks")
                                         : scientific(*worst) + " s" + (outside ? ", outside the model's range" : "");
            mtbf_rows.push_back({fixed(clocking.clock / 1e6, 0), fixed(clocking.duty * 100, 0),
                                 fixed(clocking.data / 1e6, 1), std::to_string(stages), fixed(resolution * 1e9, 3),
                                 unknown ? "not known" : edge_name(worst_edge), figure});
        }
    }
    out << table({"Clock (MHz)", "Duty (%)", "Data (MHz)", "Stages", "t_r a stage (ns)", "Data edge", "MTBF"},
                 mtbf_rows);

    // figures
    if (!input.figures.empty()) {
        out << title("Figures", '-');
        for (const auto& figure : input.figures)
            out << ".. image:: " << figure << "\n\n";
    }
    return out.str();
}

}
