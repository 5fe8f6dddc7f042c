#pragma once

#include <string>

#include "liberty.hpp"
#include "logic.hpp"

namespace gasc::characteriser {

// ff(CLK, D) takes D at the rising edge of CLK, latch(EN, D) follows D while EN is high; a ! before the clock
// inverts its sense and a ! before the form inverts the output. False for any other function
bool storage_form(const std::string &function, Storage &storage, bool &inverted);

// moves the outputs whose function is a storage form from functions to storage; forms that disagree throw
void take_storage_forms(Description &cell, const std::string &file);

// the same from a kit cell's ff or latch group, whose state names stand in the outputs' functions
void take_liberty_storage(Description &cell, const Group &group, const std::string &file);

// Liberty's state names for the storage of a cell
inline const char *state_name(bool inverted) { return inverted ? "IQ_N" : "IQ"; }

}  // namespace gasc::characteriser
