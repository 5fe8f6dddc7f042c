#pragma once

#include <string>

namespace gasc::characteriser {

// the lines of one section of a SPICE model library (.lib NAME to .endl), with each .include and .lib path made
// absolute from the library's folder, so that a deck can hold them in place of `.lib FILE NAME`
std::string model_section(const std::string &text, const std::string &file, const std::string &section);

// the same, read from the file
std::string model_section(const std::string &file, const std::string &section);

}  // namespace gasc::characteriser
