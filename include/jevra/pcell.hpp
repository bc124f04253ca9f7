#pragma once

#include "jevra/geometry.hpp"
#include "jevra/rules.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace jevra {

class ParameterError : public std::invalid_argument {
public:
    using std::invalid_argument::invalid_argument;
};

enum class FetType { nfet_01v8, pfet_01v8, pfet_01v8_hvt, nfet_01v8_lvt, pfet_01v8_lvt };

FetType fet_type(const std::string& model);
std::string model_name(FetType type);
bool is_pfet(FetType type);

struct FetParams {
    FetType type = FetType::nfet_01v8;
    double w = 0.42;     // finger width, um
    double l = 0.15;     // um
    int nf = 1;
    double pitch = 0.0;  // gate pitch, um; 0 takes the least contacted pitch
    int contacts = 1;    // licon columns in each source and drain
};

struct TapParams {
    bool n_tap = true;   // ntap in nwell, else ptap
    double w = 0.25;     // um
    double h = 0.8;      // um
};

struct GuardRingParams {
    bool n_tap = false;    // ntap ring in nwell, else ptap ring
    double inner_w = 1.0;  // opening, um
    double inner_h = 1.0;  // um
    double width = 0.29;   // um
};

// Cuts from the bottom layer to the top one (li1, met1, met2), all centred on
// the origin. direction: the side that takes the wider enclosures (m1.5,
// via.5a, m2.5) and any growth to the least area, 'h' or 'v'.
struct ViaStackParams {
    std::string bottom = "li1";
    std::string top = "met2";
    int columns = 1;
    int rows = 1;
    char direction = 'v';
};

// LIMITS
void check(const FetParams& p, const Rules& rules);
void check(const TapParams& p, const Rules& rules);
void check(const GuardRingParams& p, const Rules& rules);
void check(const ViaStackParams& p, const Rules& rules);
Coord least_pitch(const FetParams& p, const Rules& rules);

// DRAWING
Layout fet(const FetParams& p, const Rules& rules, const std::string& name);
Layout tap(const TapParams& p, const Rules& rules, const std::string& name);
Layout guard_ring(const GuardRingParams& p, const Rules& rules, const std::string& name);
Layout via_stack(const ViaStackParams& p, const Rules& rules, const std::string& name);

// A FET that is legal on its own: the fingers of fet(), the gates joined in a
// poly row below, drain and source strapped on met1, pins D, G and S on met1,
// and a guard ring (pin B on li1) of the well's tap
Layout lone_fet(const FetParams& p, const Rules& rules, const std::string& name);

// Licons of a contact column at x within the diffusion span [y0, y1], centred
// or packed from a floor upwards
std::vector<Rect> licon_column(Coord x, Coord y0, Coord y1, const Rules& rules);
std::vector<Rect> licon_column_from(Coord x, Coord y0, Coord y1, Coord floor, const Rules& rules);

}  // namespace jevra
