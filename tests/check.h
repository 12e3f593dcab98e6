#pragma once
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> list;
    return list;
}

struct Failure {
    std::string what;
};

struct Register {
    Register(const char* name, std::function<void()> body) { cases().push_back({name, body}); }
};

inline void require(bool condition, const std::string& what) {
    if (!condition) throw Failure{what};
}

inline void near(double got, double want, double tolerance, const std::string& what) {
    if (!(std::fabs(got - want) <= tolerance))
        throw Failure{what + ": got " + std::to_string(got) + ", want " + std::to_string(want)};
}

template <typename F>
void throws(F body, const std::string& what) {
    try {
        body();
    } catch (const Failure&) {
        throw;
    } catch (...) {
        return;
    }
    throw Failure{what + ": no exception"};
}

inline int run(const char* suite) {
    int passed = 0, failed = 0;
    for (auto& c : cases()) {
        try {
            c.body();
            ++passed;
        } catch (const Failure& f) {
            ++failed;
            std::printf("FAIL %s: %s: %s\n", suite, c.name.c_str(), f.what.c_str());
        } catch (const std::exception& e) {
            ++failed;
            std::printf("FAIL %s: %s: exception %s\n", suite, c.name.c_str(), e.what());
        }
    }
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed ? 1 : 0;
}

}

#define CHECK_CASE(name)                                              \
    static void name();                                               \
    static check::Register register_##name(#name, name);              \
    static void name()
