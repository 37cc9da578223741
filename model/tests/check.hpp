#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace check {

inline int failures = 0;

inline void expect(bool ok, const std::string& name) {
    std::printf("%s %s\n", ok ? "pass" : "fail", name.c_str());
    if (!ok) ++failures;
}

template <class Body>
bool throws(Body body) {
    try {
        body();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

inline bool near(double value, double target, double tolerance) {
    return std::fabs(value - target) <= tolerance;
}

}  // namespace check
