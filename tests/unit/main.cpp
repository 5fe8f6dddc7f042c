#include "harness.hpp"

#include <iostream>

namespace {

// empty when the test passed
std::string run(const harness::Test &test) {
    try {
        test.run();
    } catch (const harness::Failure &failure) {
        return failure.message;
    } catch (const std::exception &error) {
        return std::string("unexpected exception: ") + error.what();
    } catch (...) {
        return "unexpected exception";
    }
    return "";
}

}  // namespace

int main(int argc, char **argv) {
    std::string only = argc > 1 ? argv[1] : "";
    int passed = 0;
    int failed = 0;
    bool found = false;

    for (const harness::Test &test : harness::tests()) {
        if (!only.empty() && test.name != only)
            continue;
        found = true;
        std::string failure = run(test);
        if (failure.empty()) {
            ++passed;
        } else {
            ++failed;
            std::cout << test.name << ": " << failure << "\n";
        }
    }

    if (!only.empty() && !found) {
        ++failed;
        std::cout << only << ": no such test\n";
    }
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}
