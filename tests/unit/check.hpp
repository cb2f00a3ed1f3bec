#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

struct Failure : std::exception {
    explicit Failure(std::string text) : message(std::move(text)) {}
    const char* what() const noexcept override { return message.c_str(); }
    std::string message;
};

inline void expect(bool condition, const std::string& text) {
    if (!condition) throw Failure(text);
}

inline void near(double value, double wanted, double tolerance, const std::string& what) {
    if (!(std::fabs(value - wanted) <= tolerance)) {
        std::ostringstream text;
        text << what << " is " << value << ", wanted " << wanted << " +- " << tolerance;
        throw Failure(text.str());
    }
}

template <typename Action>
void throws(Action action, const std::string& what) {
    try {
        action();
    } catch (const Failure&) {
        throw;
    } catch (const std::exception&) {
        return;
    }
    throw Failure(what + " did not fail");
}

// Prints PASS or FAIL and the case name, one line a case, and returns 1 if any failed
inline int run(const std::string& suite) {
    int failed = 0;
    for (const auto& test : cases()) {
        const std::string name = suite + "." + test.name;
        try {
            test.body();
            std::cout << "PASS " << name << "\n";
        } catch (const std::exception& error) {
            std::cout << "FAIL " << name << " " << error.what() << "\n";
            ++failed;
        }
    }
    return failed ? 1 : 0;
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)
#define TEST_CASE(name) \
    static void CHECK_JOIN(test_, name)(); \
    static check::Register CHECK_JOIN(register_, name)(#name, CHECK_JOIN(test_, name)); \
    static void CHECK_JOIN(test_, name)()
