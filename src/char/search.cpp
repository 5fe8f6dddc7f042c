#include "search.hpp"

#include <algorithm>
#include <cmath>

#include "common.hpp"

namespace gasc::characteriser {

namespace {

std::string ps(double seconds) { return number_text(seconds * 1e12) + " ps"; }

class Search {
public:
    Search(const std::function<bool(double)> &trial, const SearchLimits &limits, const std::string &what)
        : trial(trial), limits(limits), what(what) {}

    bool run(double offset) {
        if (count >= limits.trials)
            throw Error(what + ": no result within " + std::to_string(limits.trials) + " trials");
        ++count;
        return trial(offset);
    }

    SearchResult from(double start, double floor, bool floored) {
        check();
        if (!run(start))
            return above(start);
        double passed = start;
        double failed = 0;
        if (floored && passed <= floor)
            return {floor, floor, count};
        for (double step = limits.first_step;; step *= 2) {
            bool last = step >= limits.reach;
            double next = start - std::min(step, limits.reach);
            if (floored && next <= floor) {
                next = floor;
                last = false;
            }
            if (!run(next)) {
                failed = next;
                break;
            }
            passed = next;
            if (floored && next == floor)
                return {floor, floor, count};
            if (last)
                throw Error(what + ": passes at every offset down to " + ps(next));
        }
        return bisect(passed, failed);
    }

    // coarse steps up from an offset known to fail
    SearchResult above(double start) {
        check();
        double passed = 0;
        double failed = start;
        for (double step = limits.first_step;; step *= 2) {
            bool last = step >= limits.reach;
            double next = start + std::min(step, limits.reach);
            if (run(next)) {
                passed = next;
                break;
            }
            failed = next;
            if (last)
                throw Error(what + ": fails at every offset up to " + ps(next));
        }
        return bisect(passed, failed);
    }

    int trials() const { return count; }

private:
    void check() const {
        if (!(limits.resolution > 0) || !(limits.first_step > 0) || !(limits.reach > 0))
            throw Error(what + ": search limits must be positive");
    }

    SearchResult bisect(double passed, double failed) {
        while (passed - failed > limits.resolution) {
            double middle = (passed + failed) / 2;
            (run(middle) ? passed : failed) = middle;
        }
        return {passed, failed, count};
    }

    const std::function<bool(double)> &trial;
    const SearchLimits &limits;
    const std::string &what;
    int count = 0;
};

}  // namespace

SearchResult least_passing(const std::function<bool(double)> &trial, double start, const SearchLimits &limits,
                           const std::string &what) {
    return Search(trial, limits, what).from(start, 0, false);
}

SearchResult least_passing_above(const std::function<bool(double)> &trial, double floor, double start,
                                 const SearchLimits &limits, const std::string &what) {
    return Search(trial, limits, what).from(std::max(start, floor), floor, true);
}

SearchResult greatest_least_passing(const std::vector<std::function<bool(double)>> &trials, double floor,
                                    const SearchLimits &limits, const std::vector<std::string> &whats) {
    if (trials.empty() || whats.size() != trials.size())
        throw Error("greatest least passing offset: no trials, or not one name each");
    SearchResult kept = least_passing_above(trials.front(), floor, floor, limits, whats.front());
    int spent = kept.trials;
    for (std::size_t t = 1; t < trials.size(); ++t) {
        Search search(trials[t], limits, whats[t]);
        if (!search.run(kept.value))
            kept = search.above(kept.value);
        spent += search.trials();
    }
    kept.trials = spent;
    return kept;
}

bool within_push(double delay, double early_delay) {
    if (!std::isfinite(delay) || !std::isfinite(early_delay) || early_delay == 0)
        throw Error("delay push: no delay with early data to compare with");
    return delay <= early_delay + delay_push_share * std::fabs(early_delay) * (1 + 1e-12);
}

}  // namespace gasc::characteriser
