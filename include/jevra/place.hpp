#pragma once

#include "jevra/placement.hpp"

#include <map>
#include <string>
#include <vector>

namespace jevra {

struct SolveLimits {
    unsigned long long rlimit = 0;   // z3's resource count for one seed's try, never seconds
    std::vector<unsigned> seeds{1};  // tried in order while the answer is unknown
};

// One seed's try at an answer
struct Try {
    unsigned seed = 0;
    std::string result;
    unsigned long long spent = 0;
};

// One answer of the objective: the nets asked to span at most `columns` columns together, or
// their estimate to be at most `bound` aF within the columns (-1: no such bound), and what
// a sat answer gives
struct BoundAnswer {
    int columns = -1;
    long long bound = -1;
    std::string result;
    int spanned = -1;
    long long estimate = -1;
    unsigned seed = 0;
    unsigned long long spent = 0;
    size_t checks = 0, cuts = 0;
    double seconds = 0;
    std::vector<Try> tries;
};

struct Answer {
    int sites = 0;
    std::string result;             // sat, unsat or unknown
    std::string reason;             // z3's reason for unknown
    unsigned seed = 0;              // the seed that answered
    unsigned long long spent = 0;   // rlimit count used, every seed tried
    double seconds = 0;             // wall time, reported but never written to the placement
    size_t checks = 0, cuts = 0;    // z3 checks, and the cuts that joined split nets
    std::vector<Try> tries;
    std::vector<Element> elements;  // sat: the placement, pruned of dead ends
    // With an objective: the columns that its nets span, the least that z3 showed (-1 where
    // it did not), and their estimate in aF, together and each, in the answer kept
    int columns = -1, least_columns = -1;
    long long estimate = -1;
    std::map<std::string, long long> nets;
    // No placement within the columns has an estimate under `proved`; nor any placement of the
    // width under `everywhere_proved`, which only the search asks. Each proof is unit, 95 or none.
    long long proved = -1, everywhere_proved = -1;
    std::string proof, everywhere_proof;
    std::vector<BoundAnswer> bound;
};

// The nets whose estimated wiring capacitance the placer keeps least at a width. The search
// first brings the columns that the nets span together down to the least that z3 answers, and
// seeks the least estimate within them, which z3 answers where the estimate alone stalls; then
// it asks one unit under the estimate over every placement of the width. Committed figures
// are answered and never searched: the columns, the estimate, and the answer under it that
// the proof names, one unit under it (unit), 95 % of it (95), or none.
struct Objective {
    std::vector<std::string> nets;
    int columns = 0;
    long long bound = 0;
    std::string proof;
};

struct Model {
    size_t elements = 0, conflicts = 0, variables = 0;
};

// One width: the footprint set placed in `sites` sites, every element of `pinned` (a
// placement in runs) forced into the answer, and the objective's bound answered after the
// width's own answer
Answer solve(const Rules& rules, const FootprintSet& set, int sites, const SolveLimits& limits,
             const std::vector<Element>& pinned = {}, Model* model = nullptr, const Objective& objective = {});

}  // namespace jevra
