#pragma once

#include <string>
#include <vector>

namespace gasc::characteriser {

struct Task {
    std::string folder;
    std::string command;
};

// runs each command in its own folder, at most jobs at once, and returns each status (0 where it succeeded)
std::vector<int> run_all(const std::vector<Task> &tasks, unsigned jobs);

}  // namespace gasc::characteriser
