#pragma once

#include <exception>
#include <sstream>
#include <string>
#include <vector>

namespace harness {

struct Test {
    std::string name;
    void (*run)();
};

inline std::vector<Test> &tests() {
    static std::vector<Test> all;
    return all;
}

struct Register {
    Register(const char *name, void (*run)()) { tests().push_back({name, run}); }
};

// a failed check throws this, which is not a std::exception so that CHECK_THROWS cannot catch it
struct Failure {
    std::string message;
};

[[noreturn]] inline void fail(const char *file, int line, const std::string &what) {
    throw Failure{std::string(file) + ":" + std::to_string(line) + ": " + what};
}

template <typename A, typename B>
std::string show_pair(const A &left, const B &right) {
    std::ostringstream text;
    text << "'" << left << "' != '" << right << "'";
    return text.str();
}

}  // namespace harness

#define TEST(name)                                                                  \
    static void test_##name();                                                      \
    static harness::Register register_##name(#name, test_##name);                   \
    static void test_##name()

#define CHECK(cond)                                                                 \
    do {                                                                            \
        if (!(cond))                                                                \
            harness::fail(__FILE__, __LINE__, "CHECK(" #cond ")");                  \
    } while (0)

// copies, because a reference into a temporary such as parse(text).strips[0] would dangle
#define CHECK_EQUAL(left, right)                                                    \
    do {                                                                            \
        const auto check_left_ = (left);                                            \
        const auto check_right_ = (right);                                          \
        if (!(check_left_ == check_right_))                                         \
            harness::fail(__FILE__, __LINE__,                                       \
                          #left " == " #right ": " +                                \
                              harness::show_pair(check_left_, check_right_));       \
    } while (0)

#define CHECK_THROWS(expr, text)                                                    \
    do {                                                                            \
        bool check_threw_ = false;                                                  \
        std::string check_what_;                                                    \
        try {                                                                       \
            (void)(expr);                                                           \
        } catch (const std::exception &error) {                                     \
            check_threw_ = true;                                                    \
            check_what_ = error.what();                                             \
        }                                                                           \
        if (!check_threw_)                                                          \
            harness::fail(__FILE__, __LINE__, "no exception from " #expr);          \
        if (check_what_.find(text) == std::string::npos)                            \
            harness::fail(__FILE__, __LINE__, "expected '" + std::string(text) +    \
                                                  "' in '" + check_what_ + "'");    \
    } while (0)
