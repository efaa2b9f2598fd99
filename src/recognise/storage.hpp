#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace settle::recognise {

struct Circuit;

// input levels of one step of a stimulus
using InputLevels = std::map<std::string, bool>;

// plays input steps through the cell at switch level, from every net unknown
class Player {
public:
    explicit Player(const netlist::Subckt& cell);

    // each net's level once every step has been applied in order: 1, 0, or -1 where the evaluation leaves it
    // unknown; a step that names no input of the cell, or a net the cell lacks, is an Error
    std::map<std::string, int> levels_after(const std::vector<InputLevels>& steps,
                                            const std::vector<std::string>& nets) const;

    // each net's level with the inputs held at `inputs` and every loop that holds them at no level set, one net
    // forced and then released, so that each output in `outputs` has its level; 1, 0 or -1. A holding loop that
    // no output or both levels fit stays unknown, unless `either` lets it take the level of its first net forced low.
    std::map<std::string, int> levels_holding(const InputLevels& inputs, const std::map<std::string, int>& outputs,
                                              const std::vector<std::vector<std::string>>& loops,
                                              const std::vector<std::string>& nets, bool either = false) const;

private:
    std::shared_ptr<const Circuit> circuit_;
};

}
