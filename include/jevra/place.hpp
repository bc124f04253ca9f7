#pragma once

#include "jevra/placement.hpp"

#include <string>
#include <vector>

namespace jevra {

struct SolveLimits {
    unsigned long long rlimit = 0;  // z3's resource count, never seconds
    unsigned seed = 1;              // smt.random_seed
};

// One answer of the wiring bound: the short nets asked to span at most `bound` columns in all
// (-1: no bound, the width's own answer), and what they span in a sat answer
struct BoundAnswer {
    int bound = -1;
    std::string result;
    int columns = -1;
    unsigned long long spent = 0;
    size_t checks = 0, cuts = 0;
    double seconds = 0;
};

struct Answer {
    int sites = 0;
    std::string result;             // sat, unsat or unknown
    std::string reason;             // z3's reason for unknown
    unsigned long long spent = 0;   // rlimit count used
    double seconds = 0;             // wall time, reported but never written to the placement
    size_t checks = 0, cuts = 0;    // z3 checks, and the cuts that joined split nets
    std::vector<Element> elements;  // sat: the placement, pruned of dead ends
    // With short nets: the columns that they span in the answer, least by the bound's proof
    int columns = -1;
    std::vector<BoundAnswer> bound;
};

// The nets whose columns the placer keeps least, and the first bound to try (0: one column
// under the width's own answer)
struct ShortNets {
    std::vector<std::string> nets;
    int start = 0;
};

struct Model {
    size_t elements = 0, conflicts = 0, variables = 0;
};

// One width: the footprint set placed in `sites` sites, every element of `pinned` (a
// placement in runs) forced into the answer
// With `short_nets`, a sat answer is followed down to the least number of columns that those
// nets span together: sat at that count and unsat one column less, each within the rlimit
Answer solve(const Rules& rules, const FootprintSet& set, int sites, const SolveLimits& limits,
             const std::vector<Element>& pinned = {}, Model* model = nullptr,
             const ShortNets& short_nets = {});

}  // namespace jevra
