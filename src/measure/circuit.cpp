#include "measure/circuit.hpp"

#include <cctype>
#include <set>
#include <sstream>

#include "recognise/storage.hpp"
#include "spice/deck.hpp"

namespace settle::measure {

std::vector<std::string> storage_nets(const recognise::Function& function)
{
    std::vector<std::string> out;
    for (const auto& loop : function.loops)
        for (const auto& net : loop.nets)
            out.push_back(net);
    return out;
}

void attach_netlist(Bench& bench, const netlist::Subckt& subckt, const recognise::Function& function)
{
    bench.player = std::make_shared<recognise::Player>(subckt);
    bench.shape.storage = storage_nets(function);
    bench.shape.loops.clear();
    for (const auto& loop : function.loops)
        bench.shape.loops.push_back(loop.nets);

    // outputs by their own names, internal nets through the instance
    std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end()), seen;
    bench.shape.held = bench.outputs;
    for (const auto& device : subckt.devices)
        for (const auto& node : device.nodes)
            if (!ports.count(node) && seen.insert(node).second)
                bench.shape.held.push_back("x0." + node);
}

std::string cell_circuit(const Bench& bench, const CircuitShape& shape, const std::string& title)
{
    if (shape.boundaries < 1)
        throw Error(title + ": a circuit needs at least one edge an input");
    std::ostringstream params, sources, loads, nodesets;
    for (const auto& input : bench.inputs) {
        params << ".param";
        for (std::size_t b = 0; b <= shape.boundaries; ++b)
            params << " level_" << input << "_" << b << "=0";
        for (std::size_t b = 1; b <= shape.boundaries; ++b)
            params << " at_" << input << "_" << b << "=" << b << "e-9 move_" << input << "_" << b << "=0 ramp_"
                   << input << "_" << b << "=1e-10";
        params << "\n";

        sources << "v_" << input << " " << input << " 0 pwl(0 'level_" << input << "_0*vdd'\n";
        for (std::size_t b = 1; b <= shape.boundaries; ++b) {
            std::string edge = input + "_" + std::to_string(b);
            std::string start = "at_" + edge + " + move_" + edge + "*offset";
            sources << "+ '" << start << "' 'level_" << input << "_" << b - 1 << "*vdd'\n"
                    << "+ '" << start << " + ramp_" << edge << "' 'level_" << input << "_" << b << "*vdd'\n";
        }
        sources << "+ )\n";
    }
    for (const auto& output : bench.outputs) {
        params << ".param load_" << output << "=0\n";
        loads << "c_" << output << " " << output << " 0 'max(load_" << output << ", 1e-18)'\n";
    }
    for (std::size_t k = 0; k < shape.storage.size(); ++k) {
        params << ".param ns_" << k << "=0\n";
        nodesets << ".nodeset v(x0." << shape.storage[k] << ")='ns_" << k << "*vdd'\n";
    }

    // With hold at 1, each node is pulled to its held level while the operating point is solved and let go at
    // the first time step. A trial then starts from the state that a run with preceding cycles reached, floating
    // and coupled nodes included, which a .nodeset on the storage nodes alone does not give.
    std::ostringstream holds;
    if (!shape.held.empty())
        params << ".param hold=0\n";
    for (std::size_t k = 0; k < shape.held.size(); ++k) {
        params << ".param held_" << k << "=0\n";
        holds << "b_held_" << k << " " << shape.held[k] << " 0 i = {hold}*1e3*(v(" << shape.held[k] << ") - {held_" << k
              << "})*(time < 1e-15)\n";
    }

    auto values = deck_values(bench, title);
    values.insert({
        {"PARAMS", params.str()},
        {"SOURCES", sources.str()},
        {"LOADS", loads.str()},
        {"NODESETS", nodesets.str()},
        {"HOLDS", holds.str()},
    });
    return spice::fill(spice::deck_template("cell.sp"), values, "decks/cell.sp");
}

std::string batch_deck(const std::string& circuit, const std::string& control)
{
    std::size_t end = circuit.rfind(".end");
    if (end == std::string::npos)
        throw Error("a circuit without its .end line");
    return circuit.substr(0, end) + ".control\n" + control + ".endc\n.end\n";
}

ParameterLines parameter_lines(const Bench& bench, const CircuitShape& shape, const std::vector<RunParameters>& runs,
                               const std::string& index, int indent, const std::string& prefix)
{
    std::map<std::string, std::vector<double>> vectors;
    for (const auto& run : runs) {
        for (const auto& input : bench.inputs) {
            auto found = run.inputs.find(input);
            if (found == run.inputs.end())
                throw Error(bench.cell + ": a run without the edges of input " + input);
            const auto& edges = found->second;
            if (edges.level.size() != shape.boundaries + 1 || edges.at.size() != shape.boundaries + 1
                || edges.move.size() != shape.boundaries + 1 || edges.ramp.size() != shape.boundaries + 1)
                throw Error(bench.cell + ": the edges of input " + input + " do not fit the circuit's "
                            + std::to_string(shape.boundaries));
            for (std::size_t b = 0; b <= shape.boundaries; ++b) {
                std::string suffix = input + "_" + std::to_string(b);
                vectors["level_" + suffix].push_back(edges.level[b]);
                if (b == 0)
                    continue;
                bool fixed = edges.move[b] == 0 && edges.move[b - 1] == 0;
                if (b > 1 && fixed && edges.at[b] < edges.at[b - 1] + edges.ramp[b - 1])
                    throw Error(bench.cell + ": edge " + std::to_string(b) + " of input " + input
                                + " starts before the one before it ends");
                vectors["at_" + suffix].push_back(edges.at[b]);
                vectors["move_" + suffix].push_back(edges.move[b]);
                vectors["ramp_" + suffix].push_back(edges.ramp[b]);
            }
        }
        for (const auto& output : bench.outputs) {
            auto found = run.loads.find(output);
            vectors["load_" + output].push_back(found == run.loads.end() ? 0 : found->second);
        }
        for (std::size_t k = 0; k < shape.storage.size(); ++k) {
            auto found = run.storage.find(shape.storage[k]);
            vectors["ns_" + std::to_string(k)].push_back(found == run.storage.end() ? 0 : found->second);
        }
    }

    // ngspice lowers the case of a deck's parameters but not of a command typed into a session
    ParameterLines out;
    std::string pad(static_cast<std::size_t>(indent), ' ');
    for (const auto& [name, values] : vectors) {
        std::string lower = name;
        for (char& c : lower)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        out.vectors += spice::vector_lines(prefix + name + "_all", values);
        out.load += pad + "let value = " + prefix + name + "_all[" + index + "]\n" + pad + "alterparam " + lower
                    + " = $&value\n";
    }
    return out;
}

std::map<std::string, int> storage_holding(const Bench& bench, const std::map<std::string, bool>& inputs,
                                           const std::map<std::string, int>& outputs, bool either)
{
    if (!bench.player)
        throw Error(bench.cell + ": no switch-level model of the netlist to give the stored levels");
    return bench.player->levels_holding(inputs, outputs, bench.shape.loops, bench.shape.storage, either);
}

std::string table_name(const std::string& text)
{
    std::string out;
    for (char c : text)
        out += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return out;
}

std::vector<spice::TableOutcome> run_tables(const Bench& bench, const std::vector<spice::Table>& tables,
                                            const StageCount& count, const spice::LineHook& hook)
{
    if (!bench.sessions)
        throw Error(bench.cell + ": no open ngspice sessions to run the tables on");
    spice::Progress* progress = bench.pool.progress;
    if (!progress)
        return bench.sessions->run(tables, hook);

    bool own = !progress->open();
    if (own)
        progress->begin(count.stage, count.planned, count.unit);
    else
        progress->plan(count.planned);
    auto counting = [&](const std::string& table, const std::string& line) {
        if (line.compare(0, count.marker.size(), count.marker) == 0)
            progress->add();
        if (hook)
            hook(table, line);
    };
    auto outcomes = bench.sessions->run(tables, counting);
    if (own)
        progress->end();
    return outcomes;
}

}
