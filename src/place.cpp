#include "jevra/place.hpp"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>
#include <set>
#include <tuple>

namespace jevra {

namespace {

[[noreturn]] void fail(const std::string& what) { throw PlacementError(what); }

const std::string kAgain = "; run `make place-search` and commit the figures that it prints";

enum Plane { kLi1 = 0, kMet1 = 1, kPoly = 2 };

struct Item {
    Element proto;           // net empty for a routing item
    Shapes shapes;
    Rect box;
    bool routing = false;    // wire, mcon, poly, stair, pad: one variable a net
    std::vector<std::string> nets;
    std::vector<int> vars;   // one a net (routing) or one
    int used = -1;           // routing: the item is drawn in some net
    std::vector<int> nodes;  // wire nodes it joins, or binds (fingers, contacts, pins)
};

Rect box_of(const Shapes& s) {
    bool first = true;
    Rect box;
    for (const auto& [layer, rects] : s)
        for (const auto& r : rects) {
            if (first) box = r;
            else box = make_rect(std::min(gtl::xl(box), gtl::xl(r)), std::min(gtl::yl(box), gtl::yl(r)),
                                 std::max(gtl::xh(box), gtl::xh(r)), std::max(gtl::yh(box), gtl::yh(r)));
            first = false;
        }
    if (first) fail("an element with no shape");
    return box;
}

bool boxes_near(const Rect& a, const Rect& b, Coord margin) {
    return gtl::xl(a) - margin < gtl::xh(b) && gtl::xl(b) - margin < gtl::xh(a) && gtl::yl(a) - margin < gtl::yh(b) &&
           gtl::yl(b) - margin < gtl::yh(a);
}

class Builder {
public:
    Builder(const Rules& rules, const FootprintSet& set, int sites)
        : rules_(rules), set_(set), geo_(rules, set, sites), lv_(geo_.levels()), sites_(sites), s_(ctx_, "QF_FD") {}

    Answer run(const SolveLimits& limits, const std::vector<Element>& pinned, Model* model, const Objective& objective) {
        nets();
        items();
        nodes();
        conflicts();
        structure();
        connectivity();
        pin(pinned);
        if (!objective.nets.empty()) terms(objective.nets);
        if (model) *model = Model{items_.size(), conflicts_, vars_.size()};
        Answer a;
        a.sites = sites_;
        Check c = check(limits);
        a.spent = c.spent, a.checks = c.checks, a.cuts = c.cuts, a.seconds = c.seconds, a.reason = c.reason;
        a.result = c.result, a.seed = c.seed, a.tries = c.tries;
        if (a.result != "sat") return a;
        a.elements = answer();
        if (objective.nets.empty()) return a;
        // OBJECTIVE
        // The width's answer gives the first columns and estimate. The spans join the problem
        // after it, which they would only perturb (review row Z7), and each bound is asked in
        // a scope of its own.
        {
            z3::model m = s_.get_model();
            a.estimate = estimate(m, &a.nets);
            a.columns = columns_in(m);
        }
        BoundAnswer first;
        first.result = "sat", first.spanned = a.columns, first.estimate = a.estimate, first.seed = c.seed;
        a.bound.push_back(first);
        spans(objective.nets);
        const bool committed = objective.bound > 0;
        if (!guide(a, objective, limits)) return a;
        const size_t guide_cuts = cut_clauses_.size();
        s_.push();
        s_.add(z3::atmost(span_exprs(), static_cast<unsigned>(a.columns)));
        if (committed) committed_bound(a, objective, limits);
        else least_estimate(a, limits);
        s_.pop();
        for (size_t k = guide_cuts; k < cut_clauses_.size(); ++k) s_.add(cut_clauses_[k]);
        if (committed || a.result != "sat") return a;
        // Over every placement of the width, the guide left out: one unit under the estimate,
        // then 95 % of it
        a.everywhere_proved = 0, a.everywhere_proof = "none";
        for (long long under : {a.estimate - 1, a.estimate * 95 / 100}) {
            if (under < 0) {
                a.everywhere_proved = 0, a.everywhere_proof = "unit";
                break;
            }
            BoundAnswer b = at_most(under, limits, a, -1, false);
            a.bound.push_back(b);
            if (b.result == "sat")
                fail(set_.name + " at " + std::to_string(sites_) + " sites: a placement past " + std::to_string(a.columns) +
                     " columns has an estimate of " + std::to_string(b.estimate) + " aF, under the least of " +
                     std::to_string(a.estimate) + " aF within them; search again with a wider guide (--columns)");
            if (b.result == "unsat") {
                a.everywhere_proved = under + 1;
                a.everywhere_proof = under == a.estimate - 1 ? "unit" : "95";
                break;
            }
        }
        return a;
    }

private:
    // GUIDE
    // The nets' columns go down from the width's answer to the least that z3 answers, or are
    // held to the count given; the estimate is then searched within that count
    bool guide(Answer& a, const Objective& objective, const SolveLimits& limits) {
        const std::string where = set_.name + " at " + std::to_string(sites_) + " sites";
        if (objective.columns > 0) {
            BoundAnswer b = at_most_columns(objective.columns, limits, a);
            a.bound.push_back(b);
            if (b.result == "unknown") {
                a.result = "unknown";
                a.reason = "under a guide of " + std::to_string(objective.columns) + " columns";
                return false;
            }
            if (b.result == "unsat")
                fail(where + ": no placement keeps the nets to " + std::to_string(objective.columns) + " columns" +
                     (objective.bound > 0 ? kAgain : ""));
            a.columns = objective.columns;
            return true;
        }
        for (int bound = a.columns - 1; bound > 0; bound = a.columns - 1) {
            BoundAnswer b = at_most_columns(bound, limits, a);
            a.bound.push_back(b);
            if (b.result == "unsat") a.least_columns = a.columns;
            if (b.result != "sat") break;
        }
        if (a.columns == 1) a.least_columns = 1;
        return true;
    }

    BoundAnswer at_most_columns(int columns, const SolveLimits& limits, Answer& a) {
        BoundAnswer b;
        b.columns = columns;
        fill(b, scoped(z3::atmost(span_exprs(), static_cast<unsigned>(columns)), limits, [&](const z3::model& m) {
            b.spanned = columns_spanned(m);
            if (b.spanned != columns_in(m)) fail(set_.name + ": the spans of an answer disagree with its elements");
            if (b.spanned > columns)
                fail(set_.name + ": an answer spans " + std::to_string(b.spanned) + " columns under a bound of " + std::to_string(columns));
            b.estimate = estimate(m, nullptr);
            a.elements = answer();
            a.columns = b.spanned;
            a.estimate = estimate(m, &a.nets);
        }));
        return b;
    }

    // ESTIMATE
    // Down from the last answer one unit at a time; where z3 leaves one unit under unknown, 95 %
    // of the best answer, once for each answer
    void least_estimate(Answer& a, const SolveLimits& limits) {
        a.proved = 0, a.proof = "none";
        long long bound = a.estimate - 1;
        while (bound >= 0) {
            BoundAnswer b = at_most(bound, limits, a, a.columns, true);
            a.bound.push_back(b);
            if (b.result == "sat") {
                bound = a.estimate - 1;
                continue;
            }
            if (b.result == "unsat") {
                a.proved = bound + 1;
                a.proof = bound == a.estimate - 1 ? "unit" : "95";
                return;
            }
            long long lower = a.estimate * 95 / 100;
            if (bound != a.estimate - 1 || lower >= bound) return;
            bound = lower;
        }
        a.proved = 0, a.proof = "unit";
    }

    // COMMITTED BOUND
    // The answer at the committed estimate, and the one under it that its proof names; any
    // other answer means that the bound was found on another problem
    void committed_bound(Answer& a, const Objective& objective, const SolveLimits& limits) {
        const std::string where = set_.name + " at " + std::to_string(sites_) + " sites";
        BoundAnswer b = at_most(objective.bound, limits, a, a.columns, true);
        a.bound.push_back(b);
        if (b.result == "unknown") {
            a.result = "unknown";
            a.reason = "under a bound of " + std::to_string(objective.bound) + " aF";
            return;
        }
        if (b.result == "unsat")
            fail(where + ": no placement within " + std::to_string(a.columns) + " columns has an estimate of at most the committed " +
                 std::to_string(objective.bound) + " aF" + kAgain);
        a.proved = 0, a.proof = "none";
        if (objective.proof == "none") return;
        if (objective.proof != "unit" && objective.proof != "95") fail(where + ": the proof '" + objective.proof + "' is not unit, 95 or none");
        long long under = objective.proof == "unit" ? objective.bound - 1 : objective.bound * 95 / 100;
        BoundAnswer u = at_most(under, limits, a, a.columns, true);
        a.bound.push_back(u);
        if (u.result == "sat")
            fail(where + ": a placement has an estimate of " + std::to_string(u.estimate) + " aF, under the committed " +
                 std::to_string(objective.bound) + " aF" + kAgain);
        if (u.result == "unknown")
            fail(where + ": z3 answered unknown under a bound of " + std::to_string(under) + " aF, which the committed proof (" +
                 objective.proof + ") says is unsat" + kAgain);
        a.proved = under + 1;
        a.proof = objective.proof;
    }

    // One answer with the objective's nets at most `bound` aF; a sat answer replaces the
    // answer kept where `keep` says so
    BoundAnswer at_most(long long bound, const SolveLimits& limits, Answer& a, int columns, bool keep) {
        BoundAnswer b;
        b.bound = bound, b.columns = columns;
        fill(b, scoped(z3::pble(term_vars_, term_costs_.data(), static_cast<int>(bound)), limits, [&](const z3::model& m) {
            b.estimate = estimate(m, nullptr);
            b.spanned = columns_in(m);
            if (b.estimate > bound)
                fail(set_.name + ": an answer's estimate of " + std::to_string(b.estimate) + " aF is over its bound of " +
                     std::to_string(bound));
            if (!keep) return;
            a.elements = answer();
            a.estimate = estimate(m, &a.nets);
        }));
        return b;
    }

    // SOLVING
    struct Check {
        std::string result, reason;
        unsigned seed = 0;
        unsigned long long spent = 0;
        size_t checks = 0, cuts = 0;
        double seconds = 0;
        std::vector<Try> tries;
    };

    static void fill(BoundAnswer& b, const Check& c) {
        b.result = c.result, b.seed = c.seed, b.spent = c.spent, b.checks = c.checks, b.cuts = c.cuts;
        b.seconds = c.seconds, b.tries = c.tries;
    }

    // One answer with `bound` in a scope of its own, so that an unsat answer leaves the solver as
    // it was; cuts found inside the scope are asserted again after it
    template <typename Sat>
    Check scoped(const z3::expr& bound, const SolveLimits& limits, Sat&& on_sat) {
        const size_t kept = cut_clauses_.size();
        s_.push();
        s_.add(bound);
        Check c = check(limits);
        if (c.result == "sat") on_sat(s_.get_model());
        s_.pop();
        for (size_t k = kept; k < cut_clauses_.size(); ++k) s_.add(cut_clauses_[k]);
        return c;
    }

    // One answer: each seed in turn while the answer is unknown, each with the whole rlimit
    Check check(const SolveLimits& limits) {
        Check all;
        if (limits.seeds.empty()) fail(set_.name + ": no seed to answer with");
        for (unsigned seed : limits.seeds) {
            Check c = check_seed(limits.rlimit, seed);
            all.tries.push_back({seed, c.result, c.spent});
            all.spent += c.spent, all.checks += c.checks, all.cuts += c.cuts, all.seconds += c.seconds;
            all.result = c.result, all.reason = c.reason;
            if (c.result != "unknown") {
                all.seed = seed;
                break;
            }
        }
        return all;
    }

    // One seed's try: checks under the rlimit, each getting what the earlier ones left, with
    // the cuts that join split nets between them
    Check check_seed(unsigned long long rlimit, unsigned seed) {
        Check c;
        const size_t cuts_before = cuts_;
        auto start = std::chrono::steady_clock::now();
        z3::check_result r = z3::unknown;
        for (;;) {
            if (c.spent >= rlimit) {
                r = z3::unknown;
                c.reason = "the rlimit is spent";
                break;
            }
            z3::params p(ctx_);
            p.set("rlimit", static_cast<unsigned>(rlimit - c.spent));
            p.set("random_seed", seed);
            s_.set(p);
            unsigned long long before = rlimit_count();
            r = s_.check();
            c.spent += rlimit_count() - before;
            ++c.checks;
            if (r != z3::sat) break;
            z3::model m = s_.get_model();
            if (!cut_pieces(m)) break;
        }
        c.cuts = cuts_ - cuts_before;
        c.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (r == z3::sat) c.result = "sat";
        else if (r == z3::unsat) c.result = "unsat";
        else {
            c.result = "unknown";
            if (c.reason.empty()) c.reason = s_.reason_unknown();
        }
        return c;
    }

    // ESTIMATE
    // Each element's capacitance from its shapes, whole aF, on the variable of each of the
    // objective's nets that it can carry
    void terms(const std::vector<std::string>& nets) {
        std::set<std::string>& seen = objective_nets_;
        for (const auto& net : nets) {
            if (!seen.insert(net).second) fail(set_.name + ": net " + net + " is named twice in the objective");
            bool known = std::find(signal_.begin(), signal_.end(), net) != signal_.end() ||
                         std::find(gates_.begin(), gates_.end(), net) != gates_.end();
            if (!known) fail(set_.name + ": net " + net + " of the objective is no signal net of the set");
        }
        for (auto& it : items_) {
            long long cost = std::llround(geo_.capacitance(it.proto, it.shapes));
            if (cost <= 0) continue;
            for (size_t k = 0; k < it.nets.size(); ++k) {
                if (!seen.count(it.nets[k])) continue;
                term_vars_.push_back(v(it.vars[k]));
                term_costs_.push_back(static_cast<int>(cost));
                term_nets_.push_back(it.nets[k]);
            }
        }
    }

    long long estimate(const z3::model& m, std::map<std::string, long long>* nets) {
        long long sum = 0;
        if (nets) nets->clear();
        for (size_t k = 0; k < term_costs_.size(); ++k) {
            if (!m.eval(term_vars_[static_cast<int>(k)], true).is_true()) continue;
            sum += term_costs_[k];
            if (nets) (*nets)[term_nets_[k]] += term_costs_[k];
        }
        return sum;
    }

    // SPANS
    // The columns that an element takes: a run from one column to the other, a pin with its access
    static std::pair<int, int> columns_of(const Element& e) {
        bool run = e.kind == Kind::wire || e.kind == Kind::poly || e.kind == Kind::stair || e.kind == Kind::pin;
        int other = run ? e.column2 : e.column;
        return {std::min(e.column, other), std::max(e.column, other)};
    }

    // A column counts for a net when the net has something at it or on both sides of it
    void spans(const std::vector<std::string>& nets) {
        const int last = 2 * sites_;
        for (const auto& net : nets) {
            std::vector<std::vector<int>> at(last + 1);
            for (auto& it : items_) {
                auto k = std::find(it.nets.begin(), it.nets.end(), net);
                if (k == it.nets.end()) continue;
                auto [lo, hi] = columns_of(it.proto);
                for (int c = lo; c <= hi; ++c) at[c].push_back(it.vars[k - it.nets.begin()]);
            }
            std::vector<z3::expr> left, right;
            for (int c = 0; c <= last; ++c) {
                z3::expr here = any(at[c]);
                left.push_back(c ? left.back() || here : here);
            }
            right.resize(last + 1, ctx_.bool_val(false));
            for (int c = last; c >= 0; --c) right[c] = c < last ? right[c + 1] || any(at[c]) : any(at[c]);
            for (int c = 0; c <= last; ++c) {
                int k = var("span_" + net + "_" + std::to_string(c));
                s_.add(v(k) == (left[c] && right[c]));
                span_vars_.push_back(k);
            }
        }
    }

    z3::expr_vector span_exprs() {
        z3::expr_vector columns(ctx_);
        for (int k : span_vars_) columns.push_back(v(k));
        return columns;
    }

    // The same count from the elements of an answer: each net from its first column to its last
    int columns_in(const z3::model& m) {
        int count = 0;
        for (const auto& net : objective_nets_) {
            int lo = 1 << 30, hi = -1;
            for (auto& it : items_)
                for (size_t n = 0; n < it.nets.size(); ++n) {
                    if (it.nets[n] != net || !m.eval(v(it.vars[n]), true).is_true()) continue;
                    auto [first, last] = columns_of(it.proto);
                    lo = std::min(lo, first);
                    hi = std::max(hi, last);
                }
            if (hi >= lo) count += hi - lo + 1;
        }
        return count;
    }

    int columns_spanned(const z3::model& m) {
        int count = 0;
        for (int k : span_vars_) count += m.eval(v(k), true).is_true();
        return count;
    }

    // NETS
    void nets() {
        std::set<std::string> signal, gates;
        for (const auto& d : set_.devices) {
            for (const auto& n : {d.drain, d.gate, d.source})
                if (!supply(n)) signal.insert(n);
            if (supply(d.gate)) fail(set_.name + ": " + d.name + " has its gate on " + d.gate);
            gates.insert(d.gate);
            rows_[d.pmos].insert(d.drain);
            rows_[d.pmos].insert(d.source);
        }
        signal_.assign(signal.begin(), signal.end());
        gates_.assign(gates.begin(), gates.end());
        for (const auto& port : set_.ports) {
            if (supply(port)) continue;
            bool driven = false;
            for (const auto& d : set_.devices) driven = driven || d.drain == port || d.source == port;
            pins_[port] = driven ? "output" : "input";
            if (!signal.count(port)) fail(set_.name + ": port " + port + " reaches no device");
        }
    }

    // ELEMENTS
    int var(const std::string& name) {
        vars_.push_back(ctx_.bool_const(name.c_str()));
        return static_cast<int>(vars_.size()) - 1;
    }
    z3::expr v(int k) { return vars_[k]; }

    void add_item(Element e, bool routing, const std::vector<std::string>& nets) {
        Item it;
        it.proto = e;
        if (!routing) it.proto.net = nets.front();
        Element probe = it.proto;
        if (routing) probe.net = "#";
        try {
            it.shapes = geo_.shapes(probe);
        } catch (const PlacementError&) {
            return;
        }
        if (!geo_.alone(probe, it.shapes).empty()) return;
        it.box = box_of(it.shapes);
        it.routing = routing;
        it.nets = nets;
        std::string name = "e" + std::to_string(items_.size());
        for (const auto& n : nets) it.vars.push_back(var(name + "_" + n));
        if (routing) it.used = var(name + "_used");
        items_.push_back(std::move(it));
    }

    void items() {
        const int last = 2 * sites_;
        // fingers, at every count the rule table lets a device fold into
        for (const auto& d : set_.devices) {
            std::vector<int> counts;
            for (int k = 1; k <= 4; ++k) {
                Coord lo = geo_.finger_width(d, k, false), hi = geo_.finger_width(d, k, true);
                if (lo >= rules_.length("difftap.2") && hi <= rules_.tmpl(d.pmos ? "p_diff_max" : "n_diff_max"))
                    counts.push_back(k);
            }
            if (counts.empty())
                fail(set_.name + ": " + d.name + " cannot be folded into fingers between difftap.2 and the row's " +
                     (d.pmos ? "p_diff_max" : "n_diff_max") + " in every member");
            counts_[d.name] = counts;
            for (int k : counts)
                for (int f = 1; f <= k; ++f)
                    for (int c = 1; c < last; c += 2)
                        for (int sl = 0; sl < 2; ++sl)
                            for (int sr = 0; sr < 2; ++sr)
                                for (int flip = 0; flip < 2; ++flip) {
                                    Element e;
                                    e.kind = Kind::finger;
                                    e.device = d.name, e.finger = f, e.fingers = k, e.row = d.pmos, e.column = c;
                                    e.left = c - 1 - sl, e.right = c + 1 + sr, e.flip = flip;
                                    if (e.left < 1 || e.right > last - 1) continue;
                                    add_item(e, false, {d.gate});
                                }
        }
        // contacts, one a net and a width of the narrower finger beside them
        for (int row = 0; row < 2; ++row) {
            std::set<Coord> widths;
            for (const auto& d : set_.devices)
                if (d.pmos == row)
                    for (int k : counts_[d.name]) widths.insert(geo_.finger_width(d, k, false));
            for (int j = 1; j < last; ++j)
                for (const auto& net : rows_[row]) {
                    if ((row == 0 && net == "VPWR") || (row == 1 && net == "VGND")) continue;
                    for (Coord w : widths) {
                        Element e;
                        e.kind = Kind::contact, e.row = row, e.column = j, e.net = net, e.width = w;
                        add_item(e, false, {net});
                    }
                }
        }
        // li1 and met1
        const int wl = static_cast<int>(lv_.wire.size());
        for (const char* layer : {"li1", "met1"})
            for (int c = 1; c < last; ++c)
                for (int l = 0; l < wl; ++l) {
                    Element e;
                    e.kind = Kind::wire, e.layer = layer;
                    if (c + 1 < last) {
                        e.column = c, e.column2 = c + 1, e.level = e.level2 = lv_.wire[l];
                        add_item(e, true, signal_);
                    }
                    if (l + 1 < wl) {
                        e.column = e.column2 = c, e.level = lv_.wire[l], e.level2 = lv_.wire[l + 1];
                        add_item(e, true, signal_);
                    }
                }
        for (int c = 1; c < last; ++c)
            for (const auto& level : lv_.wire)
                for (char dir : {'h', 'v'}) {
                    Element e;
                    e.kind = Kind::mcon, e.column = c, e.level = level, e.direction = dir;
                    add_item(e, true, signal_);
                }
        // poly
        const int pl = static_cast<int>(lv_.poly.size());
        for (int c = 1; c < last; c += 2) {
            for (int l = 0; l + 1 < pl; ++l) {
                Element e;
                e.kind = Kind::poly, e.column = e.column2 = c, e.level = lv_.poly[l], e.level2 = lv_.poly[l + 1];
                add_item(e, true, gates_);
            }
            for (const auto& level : lv_.stair)
                if (c + 2 < last) {
                    Element e;
                    e.kind = Kind::stair, e.column = c, e.column2 = c + 2, e.level = e.level2 = level;
                    add_item(e, true, gates_);
                }
            for (const auto& level : lv_.pad)
                for (char dir : {'h', 'v'}) {
                    Element e;
                    e.kind = Kind::pad, e.column = c, e.level = level, e.direction = dir;
                    add_item(e, true, gates_);
                }
        }
        // pins on the li1 x tracks
        for (const auto& [net, direction] : pins_)
            for (int c = 1; c < last; c += 2)
                for (const auto& level : lv_.pin)
                    for (int access = c - 1; access <= c + 1; ++access) {
                        if (access < 1 || access >= last) continue;
                        Element e;
                        e.kind = Kind::pin, e.net = net, e.column = c, e.level = level, e.layer = direction;
                        e.column2 = access;
                        add_item(e, false, {net});
                    }
    }

    // NODES
    int node(int plane, int column, const std::string& level) {
        auto key = std::tuple{plane, column, level};
        auto it = node_index_.find(key);
        if (it != node_index_.end()) return it->second;
        int k = static_cast<int>(node_nets_.size());
        node_index_[key] = k;
        std::map<std::string, int> nets;
        const auto& list = plane == kPoly ? gates_ : signal_;
        for (const auto& n : list)
            nets[n] = var("n" + std::to_string(plane) + "_" + std::to_string(column) + "_" + level + "_" + n);
        node_nets_.push_back(nets);
        node_plane_.push_back(plane);
        return k;
    }

    void nodes() {
        for (auto& it : items_) {
            const Element& e = it.proto;
            switch (e.kind) {
            case Kind::wire: {
                int plane = e.layer == "li1" ? kLi1 : kMet1;
                it.nodes = {node(plane, e.column, e.level), node(plane, e.column2, e.level2)};
                break;
            }
            case Kind::mcon:
                it.nodes = {node(kLi1, e.column, e.level), node(kMet1, e.column, e.level)};
                break;
            case Kind::poly:
            case Kind::stair:
                it.nodes = {node(kPoly, e.column, e.level), node(kPoly, e.column2, e.level2)};
                break;
            case Kind::pad:
                it.nodes = {node(kPoly, e.column, e.level), node(kLi1, e.column, e.level)};
                break;
            case Kind::finger:
                it.nodes = {node(kPoly, e.column, e.row ? lv_.poly.back() : lv_.poly.front())};
                break;
            case Kind::contact:
                if (!supply(e.net)) it.nodes = {node(kLi1, e.column, e.row ? lv_.p_contact : lv_.n_contact)};
                break;
            case Kind::pin:
                it.nodes = {node(kLi1, e.column, e.level)};
                if (e.column2 != e.column) it.nodes.push_back(node(kLi1, e.column2, e.level));
                break;
            }
        }
    }

    // CONFLICTS
    void clause(std::initializer_list<z3::expr> literals) {
        z3::expr_vector v(ctx_);
        for (const auto& l : literals) v.push_back(l);
        s_.add(z3::mk_or(v));
    }

    void conflicts() {
        const Coord margin = nm(0.3);
        index_buckets();
        for (auto& it : items_)
            if (it.proto.kind == Kind::finger) {
                spans_[{it.proto.row, it.proto.left, it.proto.right}].push_back(it.vars[0]);
                by_left_[{it.proto.row, it.proto.left}].push_back(it.vars[0]);
                by_right_[{it.proto.row, it.proto.right}].push_back(it.vars[0]);
            }
        for (size_t i = 0; i < items_.size(); ++i)
            for (size_t j = i + 1; j < items_.size(); ++j) {
                Item& a = items_[i];
                Item& b = items_[j];
                if (!boxes_near(a.box, b.box, margin)) continue;
                pair(a, b);
            }
        // the npc band over every poly contact keeps off every diffusion
        std::vector<Item*> pads, fingers;
        for (auto& it : items_) {
            if (it.proto.kind == Kind::pad) pads.push_back(&it);
            if (it.proto.kind == Kind::finger) fingers.push_back(&it);
        }
        const Coord half = rules_.length("licon.1") / 2 + rules_.length("licon.15");
        const int last = 2 * sites_;
        std::map<std::string, std::vector<int>> at_level;
        std::map<int, std::vector<int>> at_column;
        for (auto* p : pads) {
            at_level[p->proto.level].push_back(p->used);
            at_column[p->proto.column].push_back(p->used);
        }
        std::vector<int> up_to(last + 1), from(last + 1);
        std::map<std::string, int> level_used;
        for (int t = 0; t <= last; ++t) {
            std::vector<int> left, right;
            for (auto& [c, list] : at_column) {
                if (c <= t) left.insert(left.end(), list.begin(), list.end());
                if (c >= t) right.insert(right.end(), list.begin(), list.end());
            }
            up_to[t] = var("pads_to_" + std::to_string(t));
            s_.add(v(up_to[t]) == any(left));
            from[t] = var("pads_from_" + std::to_string(t));
            s_.add(v(from[t]) == any(right));
        }
        for (auto& [level, list] : at_level) {
            level_used[level] = var("pads_at_" + level);
            s_.add(v(level_used[level]) == any(list));
        }
        for (auto* f : fingers) {
            const Rect& core = f->shapes["diff"].front();
            int right = -1, left = last + 1;
            for (int t = 0; t <= last; ++t) {
                if (geo_.x(t) - half < gtl::xh(core)) right = t;
                if (geo_.x(t) + half > gtl::xl(core) && left > last) left = t;
            }
            if (right < 0 || left > last) continue;
            for (auto& [level, k] : level_used) {
                Coord y = lv_.at(level);
                if (!(y - half < gtl::yh(core) && gtl::yl(core) < y + half)) continue;
                clause({!v(f->vars[0]), !v(k), !v(up_to[right]), !v(from[left])});
                ++conflicts_;
            }
        }
    }

    bool clash(const Item& a, const std::string& na, const Item& b, const std::string& nb) {
        Element x = a.proto, y = b.proto;
        x.net = na, y.net = nb;
        return !geo_.conflict(x, a.shapes, y, b.shapes).empty();
    }

    void pair(Item& a, Item& b) {
        if (a.proto.kind == Kind::finger && b.proto.kind == Kind::finger) {
            auto gap = geo_.diffusion_gap(a.proto, b.proto);
            if (gap == Geometry::Gap::overlap) {
                clause({!v(a.vars[0]), !v(b.vars[0])});
                ++conflicts_;
            } else if (gap == Geometry::Gap::bridge) {
                const Element& l = a.proto.column < b.proto.column ? a.proto : b.proto;
                const Element& r = a.proto.column < b.proto.column ? b.proto : a.proto;
                z3::expr_vector c(ctx_);
                c.push_back(!v(a.vars[0]));
                c.push_back(!v(b.vars[0]));
                for (int k : spans_[{l.row, l.right, r.left}]) c.push_back(v(k));
                s_.add(z3::mk_or(c));
                ++conflicts_;
            }
        }
        corners(a, b);
        if (!a.routing && !b.routing) {
            if (clash(a, a.nets[0], b, b.nets[0])) {
                clause({!v(a.vars[0]), !v(b.vars[0])});
                ++conflicts_;
            }
            return;
        }
        if (a.routing && b.routing) {
            bool same = clash(a, "#1", b, "#1");
            if (same) {
                clause({!v(a.used), !v(b.used)});
                ++conflicts_;
                return;
            }
            if (!clash(a, "#1", b, "#2")) return;
            // used together, they carry one net
            for (size_t k = 0; k < a.nets.size(); ++k) {
                auto it = std::find(b.nets.begin(), b.nets.end(), a.nets[k]);
                if (it == b.nets.end())
                    clause({!v(a.vars[k]), !v(b.used)});
                else
                    clause({!v(a.vars[k]), !v(b.used), v(b.vars[it - b.nets.begin()])});
            }
            for (size_t k = 0; k < b.nets.size(); ++k)
                if (std::find(a.nets.begin(), a.nets.end(), b.nets[k]) == a.nets.end()) clause({!v(b.vars[k]), !v(a.used)});
            ++conflicts_;
            return;
        }
        Item& r = a.routing ? a : b;
        Item& f = a.routing ? b : a;
        const std::string& net = f.nets[0];
        if (f.proto.kind == Kind::finger) {
            Element probe = r.proto;
            probe.net = "#";
            for (bool right : {false, true}) {
                if (geo_.tail_conflict(f.proto, f.shapes, right, probe, r.shapes).empty()) continue;
                // unless a finger beyond shares the contact
                const auto& beyond = right ? by_left_[{f.proto.row, f.proto.right}] : by_right_[{f.proto.row, f.proto.left}];
                z3::expr_vector c(ctx_);
                c.push_back(!v(f.vars[0]));
                c.push_back(!v(r.used));
                for (int k : beyond) c.push_back(v(k));
                s_.add(z3::mk_or(c));
                ++conflicts_;
            }
        }
        bool with_same = clash(r, net, f, net);
        bool with_other = clash(r, "#", f, net);
        if (!with_same && !with_other) return;
        ++conflicts_;
        if (with_same && with_other) {
            clause({!v(r.used), !v(f.vars[0])});
            return;
        }
        auto it = std::find(r.nets.begin(), r.nets.end(), net);
        if (with_other) {
            if (it == r.nets.end())
                clause({!v(r.used), !v(f.vars[0])});
            else
                clause({!v(r.used), !v(f.vars[0]), v(r.vars[it - r.nets.begin()])});
        } else if (it != r.nets.end()) {
            clause({!v(r.vars[it - r.nets.begin()]), !v(f.vars[0])});
        }
    }

    // Corners of one net that face each other across a gap need more of the net past one
    // of them, or the two cannot stand together in that net
    void corners(Item& a, Item& b) {
        std::vector<std::string> common;
        for (const auto& n : a.nets)
            if (std::find(b.nets.begin(), b.nets.end(), n) != b.nets.end()) common.push_back(n);
        if (common.empty()) return;
        Element x = a.proto, y = b.proto;
        std::string probe = a.routing && b.routing ? "#" : a.routing ? b.nets[0] : a.nets[0];
        if (a.routing) x.net = probe;
        if (b.routing) y.net = probe;
        for (const auto& f : geo_.facing(x, a.shapes, y, b.shapes)) {
            std::vector<Item*> coverers;
            for (auto [corner, sx, sy] : {std::tuple{f.a, f.ax, f.ay}, std::tuple{f.b, -f.ax, -f.ay}})
                for (int k : bucket(corner.first, corner.second)) {
                    Item& c = items_[k];
                    if (&c == &a || &c == &b) continue;
                    if (geo_.covers(c.shapes, f.layer, corner, sx, sy)) coverers.push_back(&c);
                }
            for (const auto& n : common) {
                z3::expr_vector cl(ctx_);
                cl.push_back(!v(a.vars[std::find(a.nets.begin(), a.nets.end(), n) - a.nets.begin()]));
                cl.push_back(!v(b.vars[std::find(b.nets.begin(), b.nets.end(), n) - b.nets.begin()]));
                for (Item* c : coverers) {
                    auto k = std::find(c->nets.begin(), c->nets.end(), n);
                    if (k != c->nets.end()) cl.push_back(v(c->vars[k - c->nets.begin()]));
                }
                s_.add(z3::mk_or(cl));
                ++conflicts_;
            }
        }
    }

    std::vector<int>& bucket(Coord x, Coord y) {
        static std::vector<int> none;
        auto it = buckets_.find({x / kBucket, y / kBucket});
        return it == buckets_.end() ? none : it->second;
    }

    void index_buckets() {
        for (size_t k = 0; k < items_.size(); ++k) {
            const Rect& b = items_[k].box;
            for (Coord bx = (gtl::xl(b) - 2) / kBucket; bx <= (gtl::xh(b) + 2) / kBucket; ++bx)
                for (Coord by = (gtl::yl(b) - 2) / kBucket; by <= (gtl::yh(b) + 2) / kBucket; ++by)
                    buckets_[{bx, by}].push_back(static_cast<int>(k));
        }
    }

    // STRUCTURE
    z3::expr any(const std::vector<int>& list) {
        z3::expr_vector e(ctx_);
        for (int k : list) e.push_back(v(k));
        return z3::mk_or(e);
    }

    void at_most_one(const std::vector<int>& list) {
        if (list.size() < 2) return;
        z3::expr_vector e(ctx_);
        for (int k : list) e.push_back(v(k));
        s_.add(z3::atmost(e, 1));
    }

    void structure() {
        // a routing item is used in one net at most
        for (auto& it : items_)
            if (it.routing) {
                s_.add(v(it.used) == any(it.vars));
                at_most_one(it.vars);
            }
        // every finger placed once, at one count a device
        std::map<std::tuple<std::string, int, int>, std::vector<int>> placed;
        std::map<std::pair<int, int>, std::vector<int>> at_column;
        for (auto& it : items_) {
            const Element& e = it.proto;
            if (e.kind != Kind::finger) continue;
            placed[{e.device, e.fingers, e.finger}].push_back(it.vars[0]);
            at_column[{e.row, e.column}].push_back(it.vars[0]);
        }
        for (const auto& d : set_.devices) {
            std::vector<int> chosen;
            for (int k : counts_[d.name]) {
                int count = var("count_" + d.name + "_" + std::to_string(k));
                chosen.push_back(count);
                for (int f = 1; f <= k; ++f) {
                    auto& list = placed[{d.name, k, f}];
                    if (list.empty()) {
                        s_.add(!v(count));
                        continue;
                    }
                    at_most_one(list);
                    s_.add(v(count) == any(list));
                }
            }
            z3::expr_vector e(ctx_);
            for (int k : chosen) e.push_back(v(k));
            s_.add(z3::atmost(e, 1));
            s_.add(z3::atleast(e, 1));
        }
        for (auto& [key, list] : at_column) at_most_one(list);
        // a contact stands where a finger needs it, with its net, at the narrower finger's width
        std::map<std::pair<int, int>, std::vector<Item*>> contacts;
        std::map<std::pair<int, int>, std::vector<std::pair<Item*, std::string>>> users;
        for (auto& it : items_) {
            const Element& e = it.proto;
            if (e.kind == Kind::contact) contacts[{e.row, e.column}].push_back(&it);
            if (e.kind == Kind::finger) {
                users[{e.row, e.left}].push_back({&it, left_net(set_, e)});
                users[{e.row, e.right}].push_back({&it, right_net(set_, e)});
            }
        }
        for (auto& [key, list] : contacts) {
            std::vector<int> all;
            for (auto* c : list) all.push_back(c->vars[0]);
            at_most_one(all);
            auto& us = users[key];
            for (auto* c : list) {
                std::vector<int> exact;
                for (auto& [f, net] : us) {
                    if (net != c->proto.net) continue;
                    Coord w = geo_.finger_width(set_.device(f->proto.device), f->proto.fingers, false);
                    if (w < c->proto.width) clause({!v(c->vars[0]), !v(f->vars[0])});
                    if (w == c->proto.width) exact.push_back(f->vars[0]);
                }
                if (exact.empty())
                    s_.add(!v(c->vars[0]));
                else
                    s_.add(z3::implies(v(c->vars[0]), any(exact)));
            }
        }
        for (auto& [key, us] : users)
            for (auto& [f, net] : us) {
                std::vector<int> with;
                for (auto* c : contacts[key])
                    if (c->proto.net == net) with.push_back(c->vars[0]);
                if (with.empty())
                    s_.add(!v(f->vars[0]));
                else
                    s_.add(z3::implies(v(f->vars[0]), any(with)));
                // a finger's contact carries no other net
                for (auto* c : contacts[key])
                    if (c->proto.net != net) clause({!v(f->vars[0]), !v(c->vars[0])});
            }
        // one pin a port
        std::map<std::string, std::vector<int>> pins;
        for (auto& it : items_)
            if (it.proto.kind == Kind::pin) pins[it.proto.net].push_back(it.vars[0]);
        for (const auto& [net, direction] : pins_) {
            auto& list = pins[net];
            if (list.empty()) fail(set_.name + ": no place for pin " + net + " on an li1 track");
            at_most_one(list);
            s_.add(any(list));
        }
    }

    // CONNECTIVITY
    // Each node takes one net and each routing step binds its two nodes to its net. A node
    // that is no terminal needs two steps of its net, so that no wire ends in nothing; a
    // net in two pieces is cut apart lazily in run()
    void connectivity() {
        const int n = static_cast<int>(node_nets_.size());
        std::vector<std::map<std::string, std::vector<int>>> steps(n), terminals(n);
        for (auto& it : items_) {
            if (it.proto.kind == Kind::finger || it.proto.kind == Kind::contact || it.proto.kind == Kind::pin) {
                for (int k : it.nodes) {
                    auto& nets = node_nets_[k];
                    auto found = nets.find(it.nets[0]);
                    if (found == nets.end())
                        s_.add(!v(it.vars[0]));
                    else {
                        s_.add(z3::implies(v(it.vars[0]), v(found->second)));
                        terminals[k][it.nets[0]].push_back(it.vars[0]);
                    }
                }
                continue;
            }
            int a = it.nodes[0], b = it.nodes[1];
            for (size_t k = 0; k < it.nets.size(); ++k) {
                auto na = node_nets_[a].find(it.nets[k]);
                auto nb = node_nets_[b].find(it.nets[k]);
                if (na == node_nets_[a].end() || nb == node_nets_[b].end()) {
                    s_.add(!v(it.vars[k]));
                    continue;
                }
                s_.add(z3::implies(v(it.vars[k]), v(na->second) && v(nb->second)));
                steps[a][it.nets[k]].push_back(it.vars[k]);
                steps[b][it.nets[k]].push_back(it.vars[k]);
            }
        }
        for (int k = 0; k < n; ++k) {
            z3::expr_vector used(ctx_);
            for (auto& [net, x] : node_nets_[k]) {
                used.push_back(v(x));
                z3::expr_vector around(ctx_);
                for (int e : steps[k][net]) around.push_back(v(e));
                z3::expr terminal = any(terminals[k][net]);
                terminal_[{k, net}] = terminals[k][net];
                if (around.size() < 2)
                    s_.add(z3::implies(v(x) && !terminal, ctx_.bool_val(false)));
                else
                    s_.add(z3::implies(v(x) && !terminal, z3::atleast(around, 2)));
                if (around.empty()) s_.add(z3::implies(v(x), terminal));
                // every net has two terminals or more, so each leaves its node
                for (int t : terminals[k][net]) s_.add(z3::implies(v(t), around.empty() ? ctx_.bool_val(false) : z3::mk_or(around)));
            }
            at_most_one_expr(used);
        }
        // no net closes a loop around one square of a layer's grid
        {
            std::map<std::pair<int, int>, std::vector<Item*>> by_nodes;
            for (auto& it : items_)
                if (it.routing && it.nodes.size() == 2)
                    by_nodes[{std::min(it.nodes[0], it.nodes[1]), std::max(it.nodes[0], it.nodes[1])}].push_back(&it);
            std::map<int, std::vector<int>> around;
            for (auto& [key, list] : by_nodes) around[key.first].push_back(key.second), around[key.second].push_back(key.first);
            auto step = [&](int a, int b) -> Item* {
                auto it = by_nodes.find({std::min(a, b), std::max(a, b)});
                return it == by_nodes.end() || it->second.size() != 1 ? nullptr : it->second.front();
            };
            for (auto& [a, next] : around)
                for (int b : next)
                    for (int c : around[b])
                        for (int d : around[c]) {
                            if (a >= b || a >= c || a >= d || b == d || c == a) continue;
                            if (b > d) continue;
                            Item* s1 = step(a, b); Item* s2 = step(b, c); Item* s3 = step(c, d); Item* s4 = step(d, a);
                            if (!s1 || !s2 || !s3 || !s4) continue;
                            if (s1->proto.kind == Kind::mcon || s1->proto.kind == Kind::pad) continue;
                            for (const auto& net : signal_) {
                                z3::expr_vector loop(ctx_);
                                bool all = true;
                                for (Item* x : {s1, s2, s3, s4}) {
                                    auto k = std::find(x->nets.begin(), x->nets.end(), net);
                                    if (k == x->nets.end()) { all = false; break; }
                                    loop.push_back(!v(x->vars[k - x->nets.begin()]));
                                }
                                if (all) s_.add(z3::mk_or(loop));
                            }
                        }
        }
        // A net with terminals on both sides of a line across or along the cell crosses it
        std::vector<std::pair<int, Coord>> where(n);
        for (const auto& [key, k] : node_index_) where[k] = {std::get<1>(key), lv_.at(std::get<2>(key))};
        std::set<int> columns;
        std::set<Coord> heights;
        for (const auto& [c, y] : where) columns.insert(c), heights.insert(y);
        auto line = [&](auto&& inside) {
            for (const auto& net : signal_)
                if (auto c = crossing(net, inside)) s_.add(*c);
        };
        for (int b : columns)
            if (b != *columns.rbegin()) line([&](int k) { return where[k].first <= b; });
        for (Coord h : heights)
            if (h != *heights.rbegin()) line([&](int k) { return where[k].second <= h; });
    }

    // Pieces of one net in an answer: for each piece that holds a terminal while another
    // piece holds one too, one of the steps that leave it must carry the net whenever a
    // terminal inside and one outside stand as they do now. Pieces without a terminal are
    // dropped from the answer.
    bool cut_pieces(const z3::model& m) {
        bool cut = false;
        std::map<std::string, std::vector<int>> net_nodes, net_terminals;
        for (size_t k = 0; k < node_nets_.size(); ++k)
            for (auto& [net, x] : node_nets_[k]) {
                if (!m.eval(v(x), true).is_true()) continue;
                net_nodes[net].push_back(static_cast<int>(k));
                auto t = terminal_.find({static_cast<int>(k), net});
                if (t == terminal_.end()) continue;
                for (int b : t->second)
                    if (m.eval(v(b), true).is_true()) {
                        net_terminals[net].push_back(static_cast<int>(k));
                        break;
                    }
            }
        for (auto& [net, list] : net_terminals) {
            std::map<int, int> piece;
            std::map<int, std::vector<int>> next;
            for (auto& it : items_) {
                if (!it.routing) continue;
                auto k = std::find(it.nets.begin(), it.nets.end(), net);
                if (k == it.nets.end() || !m.eval(v(it.vars[k - it.nets.begin()]), true).is_true()) continue;
                next[it.nodes[0]].push_back(it.nodes[1]);
                next[it.nodes[1]].push_back(it.nodes[0]);
            }
            int pieces = 0;
            std::vector<int> firsts;
            for (int start : list) {
                if (piece.count(start)) continue;
                std::vector<int> stack{start};
                piece[start] = pieces;
                firsts.push_back(start);
                while (!stack.empty()) {
                    int at = stack.back();
                    stack.pop_back();
                    for (int to : next[at])
                        if (!piece.count(to)) {
                            piece[to] = pieces;
                            stack.push_back(to);
                        }
                }
                ++pieces;
            }
            if (pieces < 2) continue;
            for (int p = 0; p < pieces; ++p) {
                std::set<int> inside;
                for (auto& [node, q] : piece)
                    if (q == p) inside.insert(node);
                if (cut_set(net, inside)) cut = true;
            }
        }
        return cut;
    }

    // Whenever a terminal of the net stands inside a set of nodes and one outside it, a step of
    // the net leaves the set; nothing where every terminal place lies on one side
    template <typename Inside>
    std::optional<z3::expr> crossing(const std::string& net, Inside&& inside) {
        std::vector<int> in, out;
        for (auto& [key, vars] : terminal_) {
            if (key.second != net) continue;
            (inside(key.first) ? in : out).insert((inside(key.first) ? in : out).end(), vars.begin(), vars.end());
        }
        if (in.empty() || out.empty()) return std::nullopt;
        z3::expr_vector c(ctx_);
        c.push_back(!any(in));
        c.push_back(!any(out));
        for (auto& it : items_) {
            if (!it.routing) continue;
            auto k = std::find(it.nets.begin(), it.nets.end(), net);
            if (k == it.nets.end()) continue;
            if (inside(it.nodes[0]) != inside(it.nodes[1])) c.push_back(v(it.vars[k - it.nets.begin()]));
        }
        return z3::mk_or(c);
    }

    bool cut_set(const std::string& net, const std::set<int>& inside) {
        auto c = crossing(net, [&](int node) { return inside.count(node) > 0; });
        if (!c) return false;
        s_.add(*c);
        cut_clauses_.push_back(*c);
        ++cuts_;
        return true;
    }

    void at_most_one_expr(const z3::expr_vector& e) {
        if (e.size() > 1) s_.add(z3::atmost(e, 1));
    }

    // PINNED PLACEMENT
    void pin(const std::vector<Element>& pinned) {
        for (const auto& want : unit_steps(pinned, lv_)) {
            bool found = false;
            for (auto& it : items_) {
                const Element& e = it.proto;
                if (e.kind != want.kind) continue;
                bool same = false;
                switch (e.kind) {
                case Kind::finger:
                    same = e.device == want.device && e.finger == want.finger && e.fingers == want.fingers &&
                           e.row == want.row && e.column == want.column && e.left == want.left && e.right == want.right &&
                           e.flip == want.flip;
                    break;
                case Kind::contact:
                    same = e.row == want.row && e.column == want.column && e.net == want.net;
                    break;
                case Kind::pin:
                    same = e.net == want.net && e.column == want.column && e.level == want.level && e.column2 == want.column2;
                    break;
                default:
                    same = e.layer == want.layer && e.direction == want.direction &&
                           ((e.column == want.column && e.level == want.level && e.column2 == want.column2 &&
                             e.level2 == want.level2) ||
                            (e.column == want.column2 && e.level == want.level2 && e.column2 == want.column &&
                             e.level2 == want.level));
                }
                if (!same) continue;
                if (e.kind == Kind::contact) {
                    found = true;
                    continue;  // the width follows from the fingers beside it
                }
                auto k = std::find(it.nets.begin(), it.nets.end(), it.routing ? want.net : it.nets[0]);
                if (k == it.nets.end()) continue;
                s_.add(v(it.vars[k - it.nets.begin()]));
                found = true;
            }
            if (!found) fail("the pinned " + describe(want) + " is not in the model's span at " + std::to_string(sites_) + " sites");
        }
    }

    // ANSWER
    unsigned long long rlimit_count() {
        z3::stats st = s_.statistics();
        for (unsigned k = 0; k < st.size(); ++k)
            if (st.key(k) == "rlimit count") return static_cast<unsigned long long>(st.is_uint(k) ? st.uint_value(k) : st.double_value(k));
        return 0;
    }

    std::vector<Element> answer() {
        z3::model m = s_.get_model();
        std::vector<std::pair<Element, std::vector<int>>> chosen;
        std::vector<int> bound(node_nets_.size(), 0);
        for (auto& it : items_)
            for (size_t k = 0; k < it.vars.size(); ++k) {
                if (!m.eval(v(it.vars[k]), true).is_true()) continue;
                Element e = it.proto;
                e.net = it.nets[k];
                if (!it.routing) {
                    for (int n : it.nodes) bound[n]++;
                    if (e.kind == Kind::contact) e.width = 0;
                }
                chosen.push_back({e, it.routing ? it.nodes : std::vector<int>{}});
            }
        // keep one tree a net, from its first terminal to each of the others
        std::vector<bool> keep(chosen.size(), false);
        std::map<std::string, std::vector<int>> terminals;
        for (size_t k = 0; k < chosen.size(); ++k) {
            if (!chosen[k].second.empty()) continue;
            keep[k] = true;
        }
        for (auto& [key, vars] : terminal_)
            for (int b : vars)
                if (m.eval(v(b), true).is_true()) {
                    terminals[key.second].push_back(key.first);
                    break;
                }
        for (auto& [net, list] : terminals) {
            std::sort(list.begin(), list.end());
            std::map<int, std::vector<std::pair<int, size_t>>> next;
            for (size_t k = 0; k < chosen.size(); ++k) {
                if (chosen[k].second.empty() || chosen[k].first.net != net) continue;
                next[chosen[k].second[0]].push_back({chosen[k].second[1], k});
                next[chosen[k].second[1]].push_back({chosen[k].second[0], k});
            }
            std::map<int, std::pair<int, size_t>> parent;
            std::vector<int> queue{list.front()};
            parent[list.front()] = {-1, 0};
            for (size_t q = 0; q < queue.size(); ++q)
                for (auto [to, step] : next[queue[q]])
                    if (!parent.count(to)) {
                        parent[to] = {queue[q], step};
                        queue.push_back(to);
                    }
            for (int t : list) {
                if (!parent.count(t)) fail(set_.name + ": net " + net + " is left in two pieces after the cuts");
                for (int at = t; parent[at].first >= 0; at = parent[at].first) keep[parent[at].second] = true;
            }
        }
        std::vector<Element> out;
        for (size_t k = 0; k < chosen.size(); ++k)
            if (keep[k]) out.push_back(chosen[k].first);
        return out;
    }

    const Rules& rules_;
    const FootprintSet& set_;
    Geometry geo_;
    const LevelTable& lv_;
    int sites_;
    z3::context ctx_;
    z3::solver s_;
    std::vector<z3::expr> vars_;
    std::vector<Item> items_;
    std::vector<std::string> signal_, gates_;
    std::set<std::string> rows_[2];
    std::map<std::string, std::string> pins_;
    std::map<std::string, std::vector<int>> counts_;
    std::map<std::tuple<int, int, std::string>, int> node_index_;
    std::vector<std::map<std::string, int>> node_nets_;
    std::vector<int> node_plane_;
    std::map<std::tuple<int, int, int>, std::vector<int>> spans_;
    std::map<std::pair<int, int>, std::vector<int>> by_left_, by_right_;
    static constexpr Coord kBucket = 100;
    std::map<std::pair<Coord, Coord>, std::vector<int>> buckets_;
    size_t conflicts_ = 0;
    size_t cuts_ = 0;
    std::map<std::pair<int, std::string>, std::vector<int>> terminal_;
    z3::expr_vector term_vars_{ctx_};
    std::vector<int> term_costs_;
    std::vector<std::string> term_nets_;
    std::set<std::string> objective_nets_;
    std::vector<int> span_vars_;
    std::vector<z3::expr> cut_clauses_;
};

}  // namespace

Answer solve(const Rules& rules, const FootprintSet& set, int sites, const SolveLimits& limits,
             const std::vector<Element>& pinned, Model* model, const Objective& objective) {
    Builder b(rules, set, sites);
    return b.run(limits, pinned, model, objective);
}

}  // namespace jevra
