#pragma once

#include <string>

namespace settle::liberty {

// the text with metastability_tau and metastability_t0 of cell, given in seconds, written in the library's
// time unit and declared as float attributes of cells; earlier values are replaced in place
// The text is parsed and written again, so comments are lost. Throws Error naming source for a garbled
// text, a missing or unknown time_unit, a missing cell, another define of either name, and a value that is
// not finite and positive.
std::string annotate_metastability(const std::string& text, const std::string& cell, double tau, double t0,
                                   const std::string& source = "liberty text");

// the text without metastability_tau and metastability_t0 of cell, and without their declarations once no cell
// carries them; the same errors for a garbled text or a missing cell
std::string withdraw_metastability(const std::string& text, const std::string& cell,
                                   const std::string& source = "liberty text");

}
