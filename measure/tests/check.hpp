// ==============================================================================
// check.hpp - minimal test registry and assertions
// ==============================================================================
#pragma once

#include <cmath>
#include <exception>
#include <initializer_list>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

struct Case {
    const char* name;
    void (*body)();
};

inline std::vector<Case>& cases()
{
    static std::vector<Case> list;
    return list;
}

inline int failures = 0;

struct Register {
    Register(const char* name, void (*body)()) { cases().push_back({name, body}); }
};

inline void report(bool ok, const char* file, int line, const std::string& what)
{
    if (ok)
        return;
    ++failures;
    std::cerr << file << ':' << line << ": " << what << '\n';
}

inline std::string near(double actual, double expected, double tolerance)
{
    std::ostringstream text;
    text.precision(12);
    text << "got " << actual << ", expected " << expected << " +/- " << tolerance;
    return text.str();
}

inline int runAll()
{
    for (const auto& test : cases()) {
        const int before = failures;
        try {
            test.body();
        } catch (const std::exception& error) {
            ++failures;
            std::cerr << test.name << ": unexpected exception: " << error.what() << '\n';
        }
        std::cout << (failures == before ? "pass  " : "FAIL  ") << test.name << '\n';
    }
    return failures == 0 ? 0 : 1;
}

}  // namespace check

#define TEST(name)                                             \
    static void name();                                        \
    static const check::Register name##_register(#name, name); \
    static void name()

#define CHECK(condition) check::report((condition), __FILE__, __LINE__, "failed: " #condition)

#define CHECK_NEAR(actual, expected, tolerance)                                        \
    do {                                                                               \
        const double a_ = (actual);                                                    \
        const double e_ = (expected);                                                  \
        const double t_ = (tolerance);                                                 \
        check::report(std::fabs(a_ - e_) <= t_, __FILE__, __LINE__,                    \
                      #actual ": " + check::near(a_, e_, t_));                         \
    } while (false)

// Passes only when the expression throws and the message holds every fragment.
#define CHECK_THROWS(expression, ...)                                                  \
    do {                                                                               \
        std::string message_;                                                          \
        bool thrown_ = false;                                                          \
        try {                                                                          \
            expression;                                                                \
        } catch (const std::exception& error_) {                                       \
            thrown_ = true;                                                            \
            message_ = error_.what();                                                  \
        }                                                                              \
        bool found_ = thrown_;                                                         \
        for (const std::string fragment_ : std::initializer_list<std::string>{__VA_ARGS__})                            \
            found_ = found_ && message_.find(fragment_) != std::string::npos;          \
        check::report(found_, __FILE__, __LINE__,                                      \
                      thrown_ ? "unexpected message from " #expression ": " + message_ \
                              : std::string("no exception from " #expression));       \
    } while (false)
