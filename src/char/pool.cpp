#include "pool.hpp"

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <thread>

namespace gasc::characteriser {

std::vector<int> run_all(const std::vector<Task> &tasks, unsigned jobs) {
    std::vector<int> status(tasks.size(), -1);
    std::atomic<std::size_t> next{0};
    auto work = [&]() {
        for (std::size_t i = next++; i < tasks.size(); i = next++) {
            std::string line = "cd '" + tasks[i].folder + "' && " + tasks[i].command;
            status[i] = std::system(line.c_str());
        }
    };
    unsigned count = std::max(1u, std::min<unsigned>(jobs, static_cast<unsigned>(tasks.size())));
    std::vector<std::thread> workers;
    for (unsigned i = 0; i < count; ++i)
        workers.emplace_back(work);
    for (std::thread &worker : workers)
        worker.join();
    return status;
}

}  // namespace gasc::characteriser
