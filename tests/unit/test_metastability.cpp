#include <gtest/gtest.h>

#include <array>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/template.hpp"
#include "measure/bench.hpp"
#include "measure/metastability.hpp"
#include "netlist/netlist.hpp"
#include "recognise/function.hpp"
#include "support.hpp"

using namespace settle;
using namespace settle::measure;

namespace {

const std::string cases = SETTLE_SOURCE_DIR "/tests/cases/metastability/";
const std::string fixtures = SETTLE_SOURCE_DIR "/tests/fixtures/";
const std::string settle_binary = SETTLE_BINARY;
const std::string prefix = "sky130_fd_sc_hd__";
const std::vector<std::string> recorded = {"dfxtp_1", "dfrtp_4"};

std::string file_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string case_text(const std::string& cell) { return file_text(cases + cell + ".meta"); }

MetastabilityResult judged(const std::string& text)
{
    auto result = read_metastability(text, "planted");
    judge(result);
    return result;
}

std::string precise(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.17e", value);
    return buffer;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream split(line);
    std::vector<std::string> words;
    for (std::string word; split >> word;)
        words.push_back(word);
    return words;
}

bool starts(const std::string& line, const std::string& key) { return line.rfind(key, 0) == 0; }

// line editing on the text of a case
std::string without_lines(const std::string& text, const std::string& key)
{
    std::istringstream in(text);
    std::ostringstream out;
    for (std::string line; std::getline(in, line);)
        if (!starts(line, key))
            out << line << "\n";
    return out.str();
}

// the text with one word replaced in the occurrence-th line that starts with key
std::string with_word(const std::string& text, const std::string& key, std::size_t occurrence, std::size_t word,
                      const std::string& value)
{
    std::istringstream in(text);
    std::ostringstream out;
    std::size_t seen = 0;
    bool done = false;
    for (std::string line; std::getline(in, line);) {
        if (starts(line, key) && seen++ == occurrence) {
            auto words = words_of(line);
            if (word >= words.size())
                throw std::runtime_error("no word " + std::to_string(word) + " in \"" + line + "\"");
            words[word] = value;
            line.clear();
            for (const auto& each : words)
                line += (line.empty() ? "" : " ") + each;
            done = true;
        }
        out << line << "\n";
    }
    if (!done)
        throw std::runtime_error("no line " + std::to_string(occurrence) + " starting with " + key);
    return out.str();
}

std::vector<std::string> lines_starting(const std::string& text, const std::string& key)
{
    std::istringstream in(text);
    std::vector<std::string> out;
    for (std::string line; std::getline(in, line);)
        if (starts(line, key))
            out.push_back(line);
    return out;
}

// significant digits of a number as written, leading zeros and exponent left out
int significant_digits(const std::string& text)
{
    std::string mantissa = text.substr(0, text.find_first_of("eE"));
    std::string digits;
    for (char c : mantissa)
        if (std::isdigit(static_cast<unsigned char>(c)))
            digits += c;
    std::size_t first = digits.find_first_not_of('0');
    return first == std::string::npos ? 0 : static_cast<int>(digits.size() - first);
}

double six_digits(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.5e", value);
    return std::stod(buffer);
}

std::string write_temp(const std::string& name, const std::string& text)
{
    std::string path = support::temp_path(name);
    std::ofstream(path) << text;
    return path;
}

// the ngspice log beside the deck that an error names at its end ("..., in FOLDER/NAME.sp")
std::string ngspice_log_of(const std::string& message)
{
    auto at = message.rfind(" in ");
    if (at == std::string::npos || message.size() < at + 7 || message.compare(message.size() - 3, 3, ".sp") != 0)
        return "";
    std::string deck = message.substr(at + 4);
    std::ifstream in(deck.substr(0, deck.size() - 3) + ".log");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

support::Outcome check_command(const std::vector<std::string>& metas, const std::string& report)
{
    std::string command = settle_binary + " check-metastability --meta";
    for (const auto& meta : metas)
        command += " " + meta;
    return support::run(command + " --report " + report);
}

}

// case files

// both recorded runs read, with every section present
TEST(Metastability, CasesRead)
{
    for (const auto& cell : recorded) {
        SCOPED_TRACE(cell);
        auto text = case_text(cell);
        EXPECT_TRUE(starts(text, "# metastability lines of a settle metastability run of " + prefix + cell))
            << "the first line names the run";
        auto result = read_metastability(text, cell);
        EXPECT_EQ(result.conditions.related_slew, 0.5e-9);
        EXPECT_EQ(result.conditions.constrained_slew, 0.5e-9);
        EXPECT_EQ(result.conditions.load, 0.5e-15);
        EXPECT_FALSE(result.sweep.empty());
        EXPECT_FALSE(result.unseen.empty());
        EXPECT_FALSE(result.fit_times.empty());
        EXPECT_FALSE(result.widths.empty());
        EXPECT_GT(result.divergence_tau, 0);
    }
}

// round trip

TEST(Metastability, RoundTripKeepsEveryMeasuredNumber)
{
    for (const auto& cell : recorded) {
        SCOPED_TRACE(cell);
        auto first = read_metastability(case_text(cell), cell);
        std::string text = metastability_lines(first);
        auto second = read_metastability(text, "round trip");

        EXPECT_EQ(second.conditions.related_slew, first.conditions.related_slew);
        EXPECT_EQ(second.conditions.constrained_slew, first.conditions.constrained_slew);
        EXPECT_EQ(second.conditions.load, first.conditions.load);
        EXPECT_EQ(second.conditions.largest_load, first.conditions.largest_load);
        for (int edge = 0; edge < 2; ++edge) {
            const auto& a = first.edges[edge];
            const auto& b = second.edges[edge];
            EXPECT_EQ(b.balance, a.balance);
            EXPECT_EQ(b.bracket, a.bracket);
            EXPECT_EQ(b.steps, a.steps);
            EXPECT_EQ(b.floor.floor, a.floor.floor);
            EXPECT_EQ(b.floor.tau_estimate, a.floor.tau_estimate);
            EXPECT_EQ(b.repeat, a.repeat);
            EXPECT_EQ(b.repeat_found, a.repeat_found);
            EXPECT_EQ(b.output_stage, a.output_stage);
            EXPECT_EQ(b.second_balance, a.second_balance);
            EXPECT_EQ(b.second_found, a.second_found);
        }
        EXPECT_EQ(second.stimulus.output_delay, first.stimulus.output_delay);
        EXPECT_EQ(second.large_load_undisturbed, first.large_load_undisturbed);
        EXPECT_EQ(second.large_load_level, first.large_load_level);
        ASSERT_EQ(second.repeats.size(), first.repeats.size());
        for (std::size_t k = 0; k < first.repeats.size(); ++k) {
            EXPECT_EQ(second.repeats[k].edge, first.repeats[k].edge);
            EXPECT_EQ(second.repeats[k].side, first.repeats[k].side);
            EXPECT_EQ(second.repeats[k].distance, first.repeats[k].distance);
            EXPECT_EQ(second.repeats[k].first, first.repeats[k].first);
            EXPECT_EQ(second.repeats[k].repeat, first.repeats[k].repeat);
        }
        ASSERT_EQ(second.outputs.size(), first.outputs.size());
        for (std::size_t k = 0; k < first.outputs.size(); ++k) {
            EXPECT_EQ(second.outputs[k].edge, first.outputs[k].edge);
            EXPECT_EQ(second.outputs[k].side, first.outputs[k].side);
            EXPECT_EQ(second.outputs[k].distance, first.outputs[k].distance);
            EXPECT_EQ(second.outputs[k].crossing, first.outputs[k].crossing);
            EXPECT_EQ(second.outputs[k].difference, first.outputs[k].difference);
        }
        auto same_points = [](const std::vector<fit::Resolution>& a, const std::vector<fit::Resolution>& b) {
            ASSERT_EQ(b.size(), a.size());
            for (std::size_t k = 0; k < a.size(); ++k) {
                EXPECT_EQ(b[k].edge, a[k].edge);
                EXPECT_EQ(b[k].side, a[k].side);
                EXPECT_EQ(b[k].distance, a[k].distance);
                EXPECT_EQ(b[k].time, a[k].time);
            }
        };
        same_points(first.sweep, second.sweep);
        same_points(first.unseen, second.unseen);
        EXPECT_EQ(second.fit_times, first.fit_times);
        ASSERT_EQ(second.widths.size(), first.widths.size());
        for (std::size_t k = 0; k < first.widths.size(); ++k) {
            EXPECT_EQ(second.widths[k][0], first.widths[k][0]);
            EXPECT_EQ(second.widths[k][1], first.widths[k][1]);
            EXPECT_EQ(second.widths[k][3], first.widths[k][3]);
        }
        EXPECT_EQ(second.divergence_tau, first.divergence_tau);
        EXPECT_EQ(second.load_time, first.load_time);
        EXPECT_EQ(second.small_load_width, first.small_load_width);
        EXPECT_EQ(second.large_load_width, first.large_load_width);

        // ngspice keeps six digits, so a balance written with six would lose its residual
        auto balances = lines_starting(text, "metastability_balance ");
        ASSERT_EQ(balances.size(), 2u);
        for (const auto& line : balances) {
            std::string written = words_of(line).at(2);
            double value = std::stod(written);
            EXPECT_GT(significant_digits(written), 6) << line;
            EXPECT_NE(value, six_digits(value)) << line;
        }
    }
}

// judge

// Each edge's own fit on the recorded runs: every gate passes, and the fit is the one that the file holds
TEST(Metastability, JudgeOnRecordedRuns)
{
    for (const auto& cell : recorded) {
        SCOPED_TRACE(cell);
        auto text = case_text(cell);
        auto result = judged(text);
        EXPECT_TRUE(result.offsets_check.pass) << result.offsets_check.value;
        EXPECT_TRUE(result.widths_check.pass) << result.widths_check.value;
        EXPECT_TRUE(result.taus_pass);
        EXPECT_TRUE(result.load_pass);
        EXPECT_TRUE(result.gates_pass());

        // the same fits and envelope as the file holds
        auto taus = lines_starting(text, "metastability_tau ");
        ASSERT_EQ(taus.size(), 2u);
        for (int edge : {fit::rising, fit::falling}) {
            auto tau = words_of(taus.at(static_cast<std::size_t>(edge)));
            EXPECT_EQ(tau.at(1), edge == fit::rising ? "rise" : "fall");
            EXPECT_DOUBLE_EQ(result.fits[edge].tau, std::stod(tau.at(2)));
            EXPECT_DOUBLE_EQ(result.fits[edge].worst_residual, std::stod(tau.at(4)));
            EXPECT_DOUBLE_EQ(result.t0[edge], std::stod(tau.at(6)));
        }
        auto envelope = words_of(lines_starting(text, "metastability_envelope ").at(0));
        EXPECT_DOUBLE_EQ(result.envelope.tau, std::stod(envelope.at(2)));
        EXPECT_DOUBLE_EQ(result.envelope.t0, std::stod(envelope.at(5)));
        EXPECT_DOUBLE_EQ(result.envelope.tau, std::max(result.fits[0].tau, result.fits[1].tau));
        EXPECT_DOUBLE_EQ(result.envelope.t0, std::max(result.t0[0], result.t0[1]));
        for (int edge : {fit::rising, fit::falling})
            std::cout << cell << " " << (edge == fit::rising ? "rising" : "falling") << ": tau "
                      << result.fits[edge].tau * 1e12 << " ps, worst residual " << result.fits[edge].worst_residual * 1e12
                      << " ps, T0 " << result.t0[edge] * 1e12 << " ps\n";
        std::cout << cell << ": unseen " << result.offsets_check.value << " of the bound, widths "
                  << result.widths_check.value << ", divergence " << result.divergence_tau * 1e12 << " ps\n";
    }
}

// the divergence tau just past 15% of either edge's own tau, either way, misses; between the two taus it passes
TEST(Metastability, DivergenceTauBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    for (int edge : {fit::rising, fit::falling})
        for (double factor : {1.151, 0.849}) {
            SCOPED_TRACE(std::to_string(edge) + " " + std::to_string(factor));
            auto result = judged(with_word(text, "metastability_divergence_tau ", 0, 1,
                                           precise(factor * base.fits[edge].tau)));
            EXPECT_FALSE(result.taus_pass);
            EXPECT_FALSE(result.gates_pass());
        }
    double between = (base.fits[fit::rising].tau + base.fits[fit::falling].tau) / 2;
    auto result = judged(with_word(text, "metastability_divergence_tau ", 0, 1, precise(between)));
    EXPECT_TRUE(result.taus_pass);
}

// each direct width set 5.1% above and below its prediction misses, 4.9% passes; the ratio is larger over
// smaller, so below means the prediction divided by the factor
TEST(Metastability, WidthBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    for (std::size_t k = 0; k < base.widths.size(); ++k)
        for (double factor : {1.051, 1 / 1.051, 1.049, 1 / 1.049}) {
            SCOPED_TRACE("width " + std::to_string(k) + ", factor " + std::to_string(factor));
            double predicted = base.widths[k][2];
            auto result = judged(with_word(text, "metastability_width ", k, 6, precise(factor * predicted)));
            bool inside = std::max(factor, 1 / factor) < 1.05;
            EXPECT_EQ(result.widths_check.pass, inside) << result.widths_check.value;
            EXPECT_EQ(result.gates_pass(), inside);
            if (!inside) {
                EXPECT_EQ(result.widths_check.index, k);
            }
        }
}

// a window edge that was not found leaves its width nan, which misses
TEST(Metastability, WidthNotFoundMisses)
{
    auto text = case_text("dfxtp_1");
    for (std::size_t k = 0; k < lines_starting(text, "metastability_width ").size(); ++k) {
        SCOPED_TRACE(k);
        auto result = judged(with_word(text, "metastability_width ", k, 6, "nan"));
        EXPECT_FALSE(result.widths_check.pass);
        EXPECT_FALSE(result.gates_pass());
    }
}

// each unseen time moved just past its bound, 5% of the direct time here (every time is over 40 ps, so the 2 ps
// floor of the bound is not reached), in each direction misses; just inside passes
TEST(Metastability, UnseenOffsetBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    for (std::size_t k = 0; k < base.unseen.size(); ++k) {
        const auto& point = base.unseen[k];
        double predicted = fit::predicted_time(base.fits[point.edge], point.edge, point.side, point.distance);
        ASSERT_GT(0.05 * point.time, 2e-12);

        // error as a fraction of the direct time: predicted = direct (1 + error)
        for (double error : {0.051, -0.051, 0.049, -0.049}) {
            SCOPED_TRACE("unseen " + std::to_string(k) + ", error " + std::to_string(error));
            auto result = judged(with_word(text, "metastability_unseen ", k, 4, precise(predicted / (1 + error))));
            bool inside = std::abs(error) < 0.05;
            EXPECT_EQ(result.offsets_check.pass, inside) << result.offsets_check.value;
            EXPECT_EQ(result.gates_pass(), inside);
            if (!inside) {
                EXPECT_EQ(result.offsets_check.index, k);
            }
        }
    }
}

// the largest load's width 5% off the smallest load's, either way, misses
TEST(Metastability, LoadBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    for (double factor : {1.051, 1 / 1.051, 1.049, 1 / 1.049}) {
        SCOPED_TRACE(factor);
        auto result = judged(
            with_word(text, "metastability_load_check ", 0, 5, precise(factor * base.small_load_width)));
        bool inside = std::max(factor, 1 / factor) < 1.05;
        EXPECT_EQ(result.load_pass, inside);
        EXPECT_EQ(result.gates_pass(), inside);
    }
    for (std::size_t word : {3, 5}) {
        SCOPED_TRACE(word);
        auto result = judged(with_word(text, "metastability_load_check ", 0, word, "nan"));
        EXPECT_FALSE(result.load_pass);
    }
}

// each repeated sweep point moved just past 2 ps from the sweep's time, later or earlier, misses, just inside
// passes; a repeat that settled on the other side (nan) misses
TEST(Metastability, RepeatBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    ASSERT_TRUE(base.repeat_check.pass) << base.repeat_check.value;
    ASSERT_LT(base.repeat_check.value, 1.99e-12);
    for (std::size_t k = 0; k < base.repeats.size(); ++k)
        for (double shift : {2.01e-12, -2.01e-12, 1.99e-12, -1.99e-12}) {
            SCOPED_TRACE("repeat " + std::to_string(k) + ", shift " + std::to_string(shift));
            auto result = judged(with_word(text, "metastability_repeat_point ", k, 7,
                                           precise(base.repeats[k].first + shift)));
            bool inside = std::abs(shift) < 2e-12;
            EXPECT_EQ(result.repeat_check.pass, inside) << result.repeat_check.value;
            EXPECT_EQ(result.gates_pass(), inside);
            if (!inside) {
                EXPECT_EQ(result.repeat_check.index, k);
            }
        }
    auto settled = judged(with_word(text, "metastability_repeat_point ", 0, 7, "nan"));
    EXPECT_FALSE(settled.repeat_check.pass);
    EXPECT_FALSE(settled.gates_pass());
}

// the second balance of either edge just past a thousand floors from the first, either way, misses, just inside
// passes; a second balance not found within its widened bracket misses
TEST(Metastability, SecondBalanceBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    ASSERT_TRUE(base.second_check.pass) << base.second_check.value;
    for (std::size_t edge : {0, 1})
        for (double floors : {1000.5, -1000.5, 999.5, -999.5}) {
            SCOPED_TRACE("edge " + std::to_string(edge) + ", floors " + std::to_string(floors));
            const auto& e = base.edges[edge];
            auto result = judged(with_word(text, "metastability_balance ", edge, 24,
                                           precise(e.balance + floors * e.floor.floor)));
            bool inside = std::abs(floors) < 1000;
            EXPECT_EQ(result.second_check.pass, inside) << result.second_check.value;
            EXPECT_EQ(result.gates_pass(), inside);
            if (!inside) {
                EXPECT_EQ(result.second_check.index, edge);
            }
        }
    auto outside = judged(with_word(text, "metastability_balance ", 1, 23, "outside"));
    EXPECT_FALSE(outside.second_check.pass);
}

// each gated output crossing moved just past 5% of its own t_r from the model, either way, misses, just inside
// passes; a crossing planted where the output kept its value is gated; when every crossing stalls, the check
// misses
TEST(Metastability, OutputTimingBound)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    ASSERT_TRUE(base.output_check.pass) << base.output_check.value;
    std::size_t gated = 0, listed = 0;
    for (std::size_t k = 0; k < base.outputs.size(); ++k) {
        const auto& point = base.outputs[k];
        const auto& e = base.edges[point.edge];
        double predicted = fit::predicted_time(base.fits[point.edge], point.edge, point.side, point.distance);
        if (!point.grows) {
            ++listed;
            continue;
        }
        ++gated;
        ASSERT_GT(0.05 * point.time, 2e-12);
        for (double error : {0.051, -0.051, 0.049, -0.049}) {
            SCOPED_TRACE("output " + std::to_string(k) + ", error " + std::to_string(error));
            double crossing = predicted / (1 + error) + e.reference_undisturbed + e.output_stage;
            auto result = judged(with_word(text, "metastability_output ", k, 5, precise(crossing)));
            // a move at the end of a side can take its one step out of the band (OutputTimingEscapeAtTheEnd)
            if (!result.outputs[k].grows)
                continue;
            bool inside = std::abs(error) < 0.05;
            EXPECT_EQ(result.output_check.pass, inside) << result.output_check.value;
            EXPECT_EQ(result.gates_pass(), inside);
        }
    }
    EXPECT_GT(gated, 0u);
    EXPECT_GT(listed, 0u);

    // the side that keeps the old value shows no crossing; one planted there far off the model, with no crossing
    // beside it, shows no stall, so it is gated and misses
    for (std::size_t k = 0; k < base.outputs.size(); ++k)
        if (base.outputs[k].crossing < 0) {
            auto result = judged(with_word(text, "metastability_output ", k, 5, precise(5e-9)));
            EXPECT_TRUE(result.outputs[k].grows);
            EXPECT_FALSE(result.output_check.pass);
            break;
        }

    // every crossing at one time: nothing grows, nothing is gated
    std::string flat = text;
    for (std::size_t k = 0; k < base.outputs.size(); ++k)
        if (base.outputs[k].crossing > 0)
            flat = with_word(flat, "metastability_output ", k, 5, precise(1e-9));
    auto result = judged(flat);
    EXPECT_FALSE(result.output_check.pass);
    EXPECT_TRUE(std::isnan(result.output_check.value));
    EXPECT_FALSE(result.gates_pass());
}

// A listed miss (signoff/pending, settle:metastability:output_growth_rule): the nearest crossing of a side has
// one neighbour, so a crossing 10% earlier than the model there steps less than half a decade of growth from
// it, counts as stalled and is listed instead of gated
TEST(Metastability, OutputTimingEscapeAtTheEnd)
{
    auto text = case_text("dfxtp_1");
    auto base = judged(text);
    std::size_t nearest = base.outputs.size();
    for (std::size_t k = 0; k < base.outputs.size(); ++k) {
        const auto& point = base.outputs[k];
        if (point.edge == fit::rising && point.side == fit::early
            && (nearest == base.outputs.size() || point.distance < base.outputs[nearest].distance))
            nearest = k;
    }
    ASSERT_LT(nearest, base.outputs.size());
    ASSERT_TRUE(base.outputs[nearest].grows);
    const auto& point = base.outputs[nearest];
    const auto& e = base.edges[point.edge];
    double predicted = fit::predicted_time(base.fits[point.edge], point.edge, point.side, point.distance);
    auto result = judged(with_word(text, "metastability_output ", nearest, 5,
                                   precise(predicted / 1.1 + e.reference_undisturbed + e.output_stage)));
    if (!result.outputs[nearest].grows && result.output_check.pass) {
        std::cout << "listed miss: a crossing 10% early at the nearest offset is listed, not gated\n";
        EXPECT_TRUE(support::pending_lists("settle:metastability:output_growth_rule"))
            << "the escape at the end of a side is not on signoff/pending";
    } else {
        ADD_FAILURE() << "the early crossing at the end of a side is now gated: take "
                         "settle:metastability:output_growth_rule off the list";
    }
}

// missing and garbled lines

TEST(Metastability, MissingLinesFail)
{
    auto text = case_text("dfxtp_1");
    for (const std::string key :
         {"metastability_conditions ", "metastability_balance rise ", "metastability_balance fall ",
          "metastability_divergence_tau ", "metastability_load_check ", "metastability_sweep ",
          "metastability_unseen ", "metastability_fit_time ", "metastability_width ",
          "metastability_repeat_point ", "metastability_output ", "metastability_largest_load_balance "}) {
        SCOPED_TRACE(key);
        auto planted = without_lines(text, key);
        ASSERT_NE(planted, text);
        std::string message = support::error_of<Error>([&] { read_metastability(planted, "planted.meta"); });
        EXPECT_NE(message.find("planted.meta"), std::string::npos) << message;
    }
    EXPECT_NE(support::error_of<Error>([] { read_metastability("", "empty.meta"); }), "");
    EXPECT_NE(support::error_of<Error>([] { read_metastability("# nothing else\n", "comment.meta"); }), "");
}

TEST(Metastability, GarbledNumbersFail)
{
    auto text = case_text("dfxtp_1");
    struct Spot {
        std::string key;
        std::size_t word;
    };
    for (const auto& spot : std::vector<Spot>{{"metastability_conditions ", 2},
                                              {"metastability_conditions ", 8},
                                              {"metastability_balance ", 2},
                                              {"metastability_balance ", 8},
                                              {"metastability_balance ", 13},
                                              {"metastability_sweep ", 3},
                                              {"metastability_sweep ", 4},
                                              {"metastability_unseen ", 3},
                                              {"metastability_unseen ", 4},
                                              {"metastability_fit_time ", 2},
                                              {"metastability_width ", 2},
                                              {"metastability_width ", 6},
                                              {"metastability_divergence_tau ", 1},
                                              {"metastability_load_check ", 1},
                                              {"metastability_load_check ", 5},
                                              {"metastability_balance ", 21},
                                              {"metastability_balance ", 24},
                                              {"metastability_repeat_point ", 3},
                                              {"metastability_repeat_point ", 5},
                                              {"metastability_repeat_point ", 7},
                                              {"metastability_output ", 3},
                                              {"metastability_output ", 5},
                                              {"metastability_output ", 7},
                                              {"metastability_largest_load_balance ", 1},
                                              {"metastability_largest_load_balance ", 3},
                                              {"metastability_largest_load_balance ", 5}}) {
        for (const std::string bad : {"abc", "7.1e-11ps"}) {
            SCOPED_TRACE(spot.key + "word " + std::to_string(spot.word) + " " + bad);
            auto planted = with_word(text, spot.key, 0, spot.word, bad);
            std::string message = support::error_of<Error>([&] { read_metastability(planted, "planted.meta"); });
            EXPECT_NE(message.find("not a number"), std::string::npos) << message;
            EXPECT_NE(message.find("planted.meta:"), std::string::npos) << message;
        }
    }
}

TEST(Metastability, GarbledWordsFail)
{
    auto text = case_text("dfxtp_1");
    struct Spot {
        std::string key;
        std::size_t word;
        std::string value;
    };
    for (const auto& spot : std::vector<Spot>{{"metastability_balance ", 1, "rising"},
                                              {"metastability_balance ", 5, "step"},
                                              {"metastability_balance ", 12, "lost"},
                                              {"metastability_sweep ", 1, "up"},
                                              {"metastability_sweep ", 2, "middle"},
                                              {"metastability_unseen ", 1, "Rise"},
                                              {"metastability_unseen ", 2, "earlier"},
                                              {"metastability_fit_time ", 1, "fell"},
                                              {"metastability_width ", 1, "both"},
                                              {"metastability_width ", 5, "measured"},
                                              {"metastability_conditions ", 1, "clock_slew"},
                                              {"metastability_load_check ", 4, "largest"},
                                              {"metastability_loop ", 7, "time"},
                                              {"metastability_loop ", 8, "output"},
                                              {"metastability_balance ", 20, "stage"},
                                              {"metastability_balance ", 23, "lost"},
                                              {"metastability_repeat_point ", 2, "both"},
                                              {"metastability_repeat_point ", 6, "again"},
                                              {"metastability_output ", 1, "rising"},
                                              {"metastability_output ", 4, "cross"},
                                              {"metastability_largest_load_balance ", 4, "levels"}}) {
        SCOPED_TRACE(spot.key + spot.value);
        auto planted = with_word(text, spot.key, 0, spot.word, spot.value);
        EXPECT_NE(support::error_of<Error>([&] { read_metastability(planted, "planted.meta"); }), "");
    }

    // a line cut short
    auto lines = lines_starting(text, "metastability_load_check ");
    std::string cut = lines.at(0).substr(0, lines.at(0).find(" large"));
    std::string planted = without_lines(text, "metastability_load_check ") + cut + "\n";
    EXPECT_NE(support::error_of<Error>([&] { read_metastability(planted, "planted.meta"); }), "");
}

// a repeated, relabelled, unknown or overlong line is garbled as well; a repeated divergence line that passes
// must not hide the one before it
TEST(Metastability, RepeatedOrUnknownLinesFail)
{
    auto text = case_text("dfxtp_1");
    double tau = judged(text).fits[fit::rising].tau;
    std::string missed = with_word(text, "metastability_divergence_tau ", 0, 1, precise(1.2 * tau));
    struct Planted {
        std::string name, text;
    };
    for (const auto& planted : std::vector<Planted>{
             {"fall balance relabelled rise", with_word(text, "metastability_balance ", 1, 1, "rise")},
             {"second divergence line", missed + "metastability_divergence_tau " + precise(tau) + "\n"},
             {"second conditions line", text + lines_starting(text, "metastability_conditions ").at(0) + "\n"},
             {"misspelt key", with_word(text, "metastability_unseen ", 0, 0, "metastability_unsen")},
             {"trailing word", with_word(text, "metastability_divergence_tau ", 0, 1, precise(tau) + " ps")}}) {
        SCOPED_TRACE(planted.name);
        std::string message = support::error_of<std::exception>([&] { judged(planted.text); });
        EXPECT_NE(message, "") << "accepted";
    }
}

// check-metastability

TEST(Metastability, CheckCommandPasses)
{
    std::string report = support::temp_path("metastability_pass.txt");
    std::remove(report.c_str());
    auto result = check_command({cases + "dfxtp_1.meta", cases + "dfrtp_4.meta"}, report);
    EXPECT_EQ(result.status, 0) << result.output;
    ASSERT_TRUE(std::filesystem::exists(report));
    std::string written = file_text(report);
    EXPECT_NE(written.find("every gate passes"), std::string::npos) << written;
    EXPECT_NE(written.find(" 1.5 ps, reported)"), std::string::npos) << written;
    EXPECT_EQ(written.find("MISS"), std::string::npos) << written;
    std::remove(report.c_str());
}

// a miss in either of two files, in either order, exits 1
TEST(Metastability, CheckCommandMisses)
{
    auto text = case_text("dfxtp_1");
    double tau = judged(text).fits[fit::rising].tau;
    std::string miss = write_temp("metastability_miss.meta",
                                  with_word(text, "metastability_divergence_tau ", 0, 1, precise(1.2 * tau)));
    std::string pass = cases + "dfrtp_4.meta";
    std::string report = support::temp_path("metastability_miss.txt");
    for (const auto& metas : std::vector<std::vector<std::string>>{{miss}, {miss, pass}, {pass, miss}}) {
        SCOPED_TRACE(metas.size());
        std::remove(report.c_str());
        auto result = check_command(metas, report);
        EXPECT_EQ(result.status, 1) << result.output;
        ASSERT_TRUE(std::filesystem::exists(report));
        std::string written = file_text(report);
        EXPECT_NE(written.find("MISS"), std::string::npos) << written;
        EXPECT_NE(written.find("a gate misses"), std::string::npos) << written;
    }
    std::remove(miss.c_str());
    std::remove(report.c_str());
}

// an input that cannot be read fails with a message and writes no report
TEST(Metastability, CheckCommandBadInput)
{
    auto text = case_text("dfxtp_1");
    std::string garbled = write_temp("metastability_garbled.meta", with_word(text, "metastability_sweep ", 0, 4, "abc"));
    std::string missing = support::temp_path("metastability_missing.meta");
    std::remove(missing.c_str());
    std::string report = support::temp_path("metastability_bad.txt");
    struct Bad {
        std::vector<std::string> metas;
        std::string message;
    };
    for (const auto& bad : std::vector<Bad>{{{missing}, "cannot be read"},
                                            {{garbled}, "not a number"},
                                            {{cases + "dfxtp_1.meta", missing}, "cannot be read"},
                                            {{garbled, cases + "dfxtp_1.meta"}, "not a number"}}) {
        SCOPED_TRACE(bad.message);
        std::remove(report.c_str());
        auto result = check_command(bad.metas, report);
        EXPECT_NE(result.status, 0) << result.output;
        EXPECT_NE(result.output.find(bad.message), std::string::npos) << result.output;
        EXPECT_FALSE(std::filesystem::exists(report));
    }
    auto usage = support::run(settle_binary + " check-metastability --report " + report);
    EXPECT_NE(usage.status, 0) << usage.output;
    EXPECT_FALSE(std::filesystem::exists(report));
    std::remove(garbled.c_str());
}

// loop_stimulus

// Expected stimulus, worked out by reading each .function file. The flip-flops' master loop is open while CLK is
// low and closes on its rising edge. A preceding capture shows the old value at Q, so Q crosses on the early side
// of either data edge (sign +1), and the early side leaves Q high after a rising D. dfrtp_4 holds RESET_B high
// against its clear, sdfxtp_1 holds SCE low (SCD low as the first passing level), edfxtp_1 holds DE high.
// dlxtp_1 is open while GATE is high and closes on its falling edge. Q has already followed the new D before the
// edge, so it crosses back only on the late side (sign -1), and no undisturbed output delay is taken.
// dlclkp_1's latch is open while CLK is low and closes on its rising edge. GCLK = CLK & IQ is low before the
// edge, so after a rising GATE it rises on the early side (+1), and after a falling GATE it rises on the late
// side (-1), where the old high value is kept. The latch and the clock gate are timed at half the supply, so
// neither takes an undisturbed output delay.
TEST(Metastability, LoopStimulusOfTheSixCells)
{
    struct Expected {
        std::string cell;
        std::string data, output;
        Levels side;
        bool open_level, flip_flop, output_delay;
        std::array<bool, 2> early_high;
        std::array<int, 2> output_sign;
    };
    std::vector<Expected> expected{
        {"dfxtp_1", "D", "Q", {}, false, true, true, {true, false}, {+1, +1}},
        {"dfrtp_4", "D", "Q", {{"RESET_B", true}}, false, true, true, {true, false}, {+1, +1}},
        {"sdfxtp_1", "D", "Q", {{"SCD", false}, {"SCE", false}}, false, true, true, {true, false}, {+1, +1}},
        {"edfxtp_1", "D", "Q", {{"DE", true}}, false, true, true, {true, false}, {+1, +1}},
        {"dlxtp_1", "D", "Q", {}, true, false, false, {true, false}, {-1, -1}},
        {"dlclkp_1", "GATE", "GCLK", {}, false, false, false, {true, false}, {+1, -1}},
    };
    for (const auto& want : expected) {
        SCOPED_TRACE(want.cell);
        std::string name = prefix + want.cell;
        std::ifstream in(cases + name + ".function");
        ASSERT_TRUE(in);
        auto function = recognise::read(in, name + ".function");

        // the copy describes the committed netlist
        auto netlist = netlist::read(fixtures + "extracted/" + name + ".spice");
        auto extracted = recognise::recognise(netlist.cell(name));
        EXPECT_EQ(recognise::compare(function, extracted), "");
        ASSERT_FALSE(extracted.loops.empty());
        EXPECT_EQ(function.loops.front().nets, extracted.loops.front().nets);

        auto stimulus = loop_stimulus(function);
        EXPECT_EQ(stimulus.data, want.data);
        EXPECT_EQ(stimulus.output, want.output);
        EXPECT_EQ(stimulus.side, want.side);
        EXPECT_EQ(stimulus.open_level, want.open_level);
        EXPECT_EQ(stimulus.flip_flop, want.flip_flop);
        EXPECT_EQ(stimulus.output_delay, want.output_delay);
        EXPECT_EQ(stimulus.early_high, want.early_high);
        EXPECT_EQ(stimulus.output_sign, want.output_sign);
        const auto& nets = function.loops.front().nets;
        EXPECT_EQ(stimulus.nodes[0], "x0." + nets.at(0));
        EXPECT_EQ(stimulus.nodes[1], "x0." + nets.at(1));
    }
}

TEST(Metastability, LoopStimulusRefusesWhatCannotBeDriven)
{
    recognise::Loop loop;
    loop.nets = {"a", "b"};
    auto good = support::flip_flop();
    good.loops = {loop};
    EXPECT_EQ(loop_stimulus(good).data, "D");

    auto no_loop = good;
    no_loop.loops.clear();
    EXPECT_NE(support::error_of<Error>([&] { loop_stimulus(no_loop); }), "");

    auto one_net = good;
    one_net.loops.front().nets = {"a"};
    EXPECT_NE(support::error_of<Error>([&] { loop_stimulus(one_net); }), "");

    // D never passes straight: a captured 1 needs the old state to be 1 as well
    auto gated = good;
    gated.next_state = "D&IQ";
    EXPECT_NE(support::error_of<Error>([&] { loop_stimulus(gated); }), "");

    // Q shows the clock, not the stored value
    auto blind = good;
    blind.output_function = {{"Q", "CLK"}};
    EXPECT_NE(support::error_of<Error>([&] { loop_stimulus(blind); }), "");
}

// with ngspice

// a starting bracket wholly on the early side of both balances (76 ps rising, 212 ps falling), not widened, must
// stop at its ends before any bisection
TEST(Metastability, BracketOnOneSideFails)
{
    REQUIRE_KIT(liberty_path, support::kit_liberty);
    auto kit = liberty::Template::read(liberty_path);
    std::string name = prefix + "dfxtp_1";
    std::string path = fixtures + "extracted/" + name + ".spice";
    auto netlist = netlist::read(path);
    const auto& subckt = netlist.cell(name);
    auto function = recognise::recognise(subckt);
    auto bench = cell_bench(function, subckt, path, parse_corner("tt_025C_1v80"), kit_models("sky130hd", "tt"),
                            kit.header().thresholds);
    bench.pool.run_root = support::temp_path("metastability_bracket");
    bench.pool.workers = 2;
    std::filesystem::remove_all(bench.pool.run_root);

    auto conditions = read_metastability(case_text("dfxtp_1"), "dfxtp_1").conditions;
    MetastabilityLimits limits;
    limits.low = 250e-12;
    limits.high = 300e-12;
    limits.first_doublings = 0;
    limits.doublings = 0;

    std::string message =
        support::error_of<Error>([&] { measure_metastability(bench, bench, function, conditions, limits); });
    std::cout << "bracket on one side: \"" << message << "\"\n";
    EXPECT_NE(message.find("settle alike"), std::string::npos) << message;

    // the deck stopped at its ends: no bisection step and no doubling, counted in its own log
    std::string log = ngspice_log_of(message);
    EXPECT_NE(log.find("settle steps = 0\n"), std::string::npos) << log;
    EXPECT_NE(log.find("settle doublings = 0\n"), std::string::npos) << log;
    std::filesystem::remove_all(bench.pool.run_root);
}

// A latch whose two storage nodes are one net, so that their difference stays at zero, never reaches half the
// supply at which a latch is timed: the first balance deck fails with a message that names the nodes, before
// any sweep. The bisection is cut to two steps and the floor pairs to one, so the decks end within seconds.
TEST(Metastability, LatchWhoseNodesNeverReachHalfTheSupplyFails)
{
    REQUIRE_KIT(liberty_path, support::kit_liberty);
    auto kit = liberty::Template::read(liberty_path);
    std::string name = prefix + "dlxtp_1";
    std::string path = fixtures + "extracted/" + name + ".spice";
    auto netlist = netlist::read(path);
    const auto& subckt = netlist.cell(name);
    auto function = recognise::recognise(subckt);
    ASSERT_FALSE(function.loops.empty());
    auto& nets = function.loops.front().nets;
    ASSERT_GE(nets.size(), 2u);
    nets[1] = nets[0];
    auto bench = cell_bench(function, subckt, path, parse_corner("tt_025C_1v80"), kit_models("sky130hd", "tt"),
                            kit.header().thresholds);
    bench.pool.run_root = support::temp_path("metastability_half_supply");
    bench.pool.workers = 2;
    std::filesystem::remove_all(bench.pool.run_root);

    LoopConditions conditions;
    conditions.related_slew = 0.5e-9;
    conditions.constrained_slew = 0.5e-9;
    conditions.load = 0.5e-15;
    conditions.largest_load = 0.16e-12;
    MetastabilityLimits limits;
    limits.steps = 2;
    limits.decades = 1;

    std::string message =
        support::error_of<Error>([&] { measure_metastability(bench, bench, function, conditions, limits); });
    EXPECT_NE(message.find("short of half the supply (0.9 V)"), std::string::npos) << message;
    EXPECT_NE(message.find("x0." + nets[0] + " and x0." + nets[0]), std::string::npos) << message;
    EXPECT_NE(message.find("balance_"), std::string::npos) << message;
    std::filesystem::remove_all(bench.pool.run_root);
}
