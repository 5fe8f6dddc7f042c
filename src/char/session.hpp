#pragma once

#include <cstdio>
#include <string>
#include <vector>

namespace gasc::characteriser {

// one interactive ngspice process in its own run folder, which keeps every command and reply in session.log
class Session {
public:
    Session(const std::string &folder, const std::string &program = "ngspice");
    ~Session();
    Session(const Session &) = delete;
    Session &operator=(const Session &) = delete;

    // the commands' output, up to the mark that follows them; a closed pipe throws
    std::string run(const std::string &commands);

    const std::string &log_path() const { return log_name; }

private:
    int pid = -1;
    FILE *to = nullptr;
    FILE *from = nullptr;
    FILE *log = nullptr;
    std::string log_name;
    unsigned long marks = 0;
};

// what the measures of one batch gave, as ngspice echoes each: "NAME = VALUE", in the order of names. A missing,
// repeated or garbled value and an ngspice error throw; where may_fail is set, a failed measure gives NaN
std::vector<double> printed_values(const std::string &output, const std::vector<std::string> &names,
                                   const std::vector<bool> &may_fail, const std::string &where);

}  // namespace gasc::characteriser
