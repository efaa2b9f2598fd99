#include "commands/commands.hpp"

#include <cmath>
#include <iostream>
#include <sstream>
#include <vector>

#include "liberty/write_table.hpp"
#include "measure/metastability.hpp"

namespace settle::commands {

namespace {

std::string number(double value) { return std::isfinite(value) ? liberty::format_number(value) : "none"; }

std::string ps(double seconds) { return std::isfinite(seconds) ? number(std::round(seconds * 1e15) / 1e3) + " ps" : "none"; }

std::string verdict(bool pass) { return pass ? "pass" : "MISS"; }

std::string edge_name(int edge) { return edge == fit::rising ? "rising" : "falling"; }

}

int check_metastability_command(const std::vector<std::string>& args)
{
    po::options_description options("settle check-metastability");
    options.add_options()("help", "this text")
        ("meta", po::value<std::vector<std::string>>()->multitoken()->required(), ".meta files of the cells")
        ("report", po::value<std::string>()->required(), "the report to write");
    auto values = parse(args, options);

    std::ostringstream report;
    bool passed = true;
    for (const auto& path : values["meta"].as<std::vector<std::string>>()) {
        // the fit and every gate again, from the measured points alone
        auto result = measure::read_metastability(read_text(path), path);
        measure::judge(result);
        report << path << "\n";
        for (int edge : {fit::rising, fit::falling}) {
            const auto& fit = result.fits[edge];
            report << "  " << edge_name(edge) << " data edge: tau " << ps(fit.tau) << " by the fit over " << fit.points
                   << " points, worst residual " << ps(fit.worst_residual) << " ("
                   << (fit::residuals_pass(fit) ? "under" : "over") << " 1.5 ps, reported), T0 "
                   << ps(result.t0[edge]) << "\n";
        }
        const auto& envelope = result.envelope;
        report << "  envelope: tau " << ps(envelope.tau) << " of the " << edge_name(envelope.tau_edge) << " edge, T0 "
               << ps(envelope.t0) << " of the " << edge_name(envelope.t0_edge) << " edge\n";
        for (int edge = 0; edge < 2; ++edge) {
            const auto& e = result.edges[edge];
            double apart = std::abs(e.repeat - e.balance);
            double second = std::abs(e.second_balance - e.balance);
            report << "  " << edge_name(edge) << " data edge: balance "
                   << ps(e.balance) << ", floor " << e.floor.floor << " s, repeat with a perturbed step "
                   << (e.repeat_found ? number(apart) + " s away (" +
                                            number(apart / e.floor.floor) + " floors, reported)"
                                      : "not found within its widened bracket (reported)")
                   << ", second balance on the reference netlist "
                   << (e.second_found ? number(second) + " s away (" + number(second / e.floor.floor) + " floors)"
                                      : "not found within its widened bracket")
                   << (result.stimulus.output_delay ? ""
                                                    : ", output stage " + ps(e.output_stage) + " at the sweep's load")
                   << "\n";
        }
        std::size_t listed = 0;
        for (const auto& point : result.outputs)
            listed += !point.grows;
        std::string worst_point;
        {
            std::vector<fit::Resolution> finite;
            for (const auto& point : result.unseen)
                if (std::isfinite(point.time))
                    finite.push_back(point);
            if (!finite.empty() && result.offsets_check.index < finite.size()) {
                const auto& point = finite[result.offsets_check.index];
                double error =
                    fit::predicted_time(result.fits[point.edge], point.edge, point.side, point.distance) - point.time;
                worst_point = ", " + ps(error) + " (" + number(std::round(1e4 * error / point.time) / 1e2) + "%) at "
                              + number(point.distance) + " s on the " + (point.side == fit::early ? "early" : "late")
                              + " side of a " + edge_name(point.edge) + " edge";
            }
        }
        report << "  unseen offsets: worst error " << number(result.offsets_check.value) << " of its bound"
               << worst_point << ", " << verdict(result.offsets_check.pass) << "\n"
               << "  window widths: worst ratio " << number(result.widths_check.value) << " (1.05), "
               << verdict(result.widths_check.pass) << "\n"
               << "  divergence tau " << ps(result.divergence_tau) << " against " << ps(result.fits[fit::rising].tau)
               << " and " << ps(result.fits[fit::falling].tau) << " (15%), "
               << verdict(result.taus_pass) << "\n"
               << "  widths at " << ps(result.load_time) << ": smallest load " << number(result.small_load_width)
               << " s, largest " << number(result.large_load_width) << " s (5%), " << verdict(result.load_pass) << "\n"
               << "  repeat at three sweep distances with a perturbed step: worst difference "
               << ps(result.repeat_check.value) << " (2 ps), " << verdict(result.repeat_check.pass) << "\n"
               << "  second balance: worst " << number(result.second_check.value) << " floors (1000), "
               << verdict(result.second_check.pass) << "\n"
               << "  clock-to-output at the output: worst error " << number(result.output_check.value)
               << " of its bound over " << result.outputs.size() - listed << " offsets, " << listed
               << " offsets listed where the output does not cross or its crossing no longer grows with the logarithm, "
               << verdict(result.output_check.pass) << "\n";
        passed = passed && result.gates_pass();
    }
    report << (passed ? "every gate passes\n" : "a gate misses\n");
    write_atomically(values["report"].as<std::string>(), report.str());
    std::cout << report.str();
    return passed ? 0 : 1;
}

}
