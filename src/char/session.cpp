#include "session.hpp"

#include <cmath>
#include <csignal>
#include <map>
#include <regex>
#include <sys/wait.h>
#include <unistd.h>

#include "common.hpp"

namespace gasc::characteriser {

Session::Session(const std::string &folder, const std::string &program) : log_name(folder + "/session.log") {
    int down[2];
    int up[2];
    if (pipe(down) != 0)
        throw Error("cannot open a pipe to " + program);
    if (pipe(up) != 0) {
        close(down[0]);
        close(down[1]);
        throw Error("cannot open a pipe from " + program);
    }
    pid = fork();
    if (pid < 0)
        throw Error("cannot start " + program);
    if (pid == 0) {
        dup2(down[0], 0);
        dup2(up[1], 1);
        dup2(up[1], 2);
        close(down[0]);
        close(down[1]);
        close(up[0]);
        close(up[1]);
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        execlp(program.c_str(), program.c_str(), "-p", static_cast<char *>(nullptr));
        _exit(127);
    }
    close(down[0]);
    close(up[1]);
    to = fdopen(down[1], "w");
    from = fdopen(up[0], "r");
    log = std::fopen(log_name.c_str(), "w");
    if (!to || !from || !log)
        throw Error("cannot talk to " + program + " in " + folder);
}

Session::~Session() {
    if (to) {
        std::fputs("quit\n", to);
        std::fclose(to);
    }
    if (from) {
        char buffer[4096];
        while (std::fgets(buffer, sizeof buffer, from))
            if (log)
                std::fputs(buffer, log);
        std::fclose(from);
    }
    if (pid > 0) {
        int status = 0;
        waitpid(pid, &status, 0);
    }
    if (log)
        std::fclose(log);
}

std::string Session::run(const std::string &commands) {
    std::string mark = "gasc_mark_" + std::to_string(++marks);
    std::fputs(commands.c_str(), to);
    if (!commands.empty() && commands.back() != '\n')
        std::fputc('\n', to);
    std::fprintf(to, "echo %s\n", mark.c_str());
    std::fflush(to);
    std::fputs(commands.c_str(), log);
    std::fputs("\n", log);

    std::string output;
    std::string line;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, from)) {
        line += buffer;
        if (line.back() != '\n')
            continue;
        std::fputs(line.c_str(), log);
        if (trim(line) == mark) {
            std::fflush(log);
            return output;
        }
        output += line;
        line.clear();
    }
    std::fflush(log);
    throw Error("ngspice stopped before answering (see " + log_name + ")");
}

std::vector<double> printed_values(const std::string &output, const std::vector<std::string> &names,
                                   const std::vector<bool> &may_fail, const std::string &where) {
    static const std::regex value_line(R"(^(\w+)\s*=\s*(\S+)(\s.*)?$)");
    static const std::regex failed_line(R"(.*\bmeas(?:ure)?\s+\w+\s+(\w+)\b.*failed!.*)", std::regex::icase);
    static const std::regex measure_error(R"(\s*Error:\s*measure\s+(\w+)\b.*)", std::regex::icase);
    static const std::regex any_error(
        R"(\s*(Error|Fatal)\b.*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*)");

    std::map<std::string, std::size_t> index;
    for (std::size_t i = 0; i < names.size(); ++i)
        index[names[i]] = i;
    std::vector<double> values(names.size(), std::nan(""));
    std::vector<bool> seen(names.size(), false);
    std::vector<bool> failed(names.size(), false);
    for (const std::string &raw : split(output, "\n")) {
        std::string line = trim(raw);
        std::smatch match;
        if (std::regex_match(line, match, failed_line) || std::regex_match(line, match, measure_error)) {
            auto found = index.find(match[1]);
            if (found == index.end() || !may_fail[found->second])
                throw Error(where + ": failed measure: " + line);
            failed[found->second] = true;
            continue;
        }
        if (line.find("ngspice") == 0)
            continue;
        if (std::regex_match(line, match, any_error))
            throw Error(where + ": ngspice: " + line);
        if (!std::regex_match(line, match, value_line))
            continue;
        auto found = index.find(match[1]);
        if (found == index.end())
            continue;
        std::size_t i = found->second;
        double value = 0;
        if (!parse_number(match[2], value))
            throw Error(where + ": '" + std::string(match[2]) + "' is no number for " + names[i]);
        if (seen[i])
            throw Error(where + ": repeated value of " + names[i]);
        seen[i] = true;
        values[i] = value;
    }
    for (std::size_t i = 0; i < names.size(); ++i)
        if (!seen[i] && !failed[i])
            throw Error(where + ": missing value of " + names[i]);
    return values;
}

}  // namespace gasc::characteriser
