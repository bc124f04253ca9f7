#pragma once

#include <cstdlib>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace testing {

inline int failures = 0;

inline void expect(bool condition, const std::string& what) {
    if (!condition) {
        std::cerr << "FAIL: " << what << "\n";
        ++failures;
    }
}

template <typename A, typename B>
void same(const A& got, const B& wanted, const std::string& what) {
    if (!(got == wanted)) {
        std::ostringstream s;
        s << what << ": got " << got << ", wanted " << wanted;
        expect(false, s.str());
    }
}

inline bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// Run body and return the message of the Error it throws; a missing throw or
// another type is a failure and returns an empty string
template <typename Error>
std::string thrown(const std::function<void()>& body, const std::string& what) {
    try {
        body();
    } catch (const Error& e) {
        return e.what();
    } catch (const std::exception& e) {
        expect(false, what + ": threw another type: " + e.what());
        return "";
    }
    expect(false, what + ": did not throw");
    return "";
}

// The message must name every part
template <typename Error>
void throws_naming(const std::function<void()>& body, const std::vector<std::string>& parts,
                   const std::string& what) {
    std::string message = thrown<Error>(body, what);
    if (message.empty()) return;
    for (const auto& part : parts)
        expect(contains(message, part), what + ": message '" + message + "' does not name '" + part + "'");
}

inline void no_throw(const std::function<void()>& body, const std::string& what) {
    try {
        body();
    } catch (const std::exception& e) {
        expect(false, what + ": threw: " + e.what());
    }
}

inline int result(const char* test) {
    if (failures) {
        std::cerr << test << ": " << failures << " check(s) failed\n";
        return 1;
    }
    std::cout << test << ": all checks passed\n";
    return 0;
}

}  // namespace testing
