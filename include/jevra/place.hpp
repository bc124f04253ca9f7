#pragma once

#include "jevra/placement.hpp"

#include <string>
#include <vector>

namespace jevra {

struct SolveLimits {
    unsigned long long rlimit = 0;  // z3's resource count, never seconds
    unsigned seed = 1;              // smt.random_seed
};

struct Answer {
    int sites = 0;
    std::string result;             // sat, unsat or unknown
    std::string reason;             // z3's reason for unknown
    unsigned long long spent = 0;   // rlimit count used
    double seconds = 0;             // wall time, reported but never written to the placement
    size_t checks = 0, cuts = 0;    // z3 checks, and the cuts that joined split nets
    std::vector<Element> elements;  // sat: the placement, pruned of dead ends
};

struct Model {
    size_t elements = 0, conflicts = 0, variables = 0;
};

// One width: the footprint set placed in `sites` sites, every element of `pinned` (a
// placement in runs) forced into the answer
Answer solve(const Rules& rules, const FootprintSet& set, int sites, const SolveLimits& limits,
             const std::vector<Element>& pinned = {}, Model* model = nullptr);

}  // namespace jevra
