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
};

struct TapParams {
    bool n_tap = true;   // ntap in nwell, else ptap
    double w = 0.25;     // um
    double h = 0.8;      // um
};

// LIMITS
void check(const FetParams& p, const Rules& rules);
void check(const TapParams& p, const Rules& rules);
Coord least_pitch(const FetParams& p, const Rules& rules);

// DRAWING
Layout fet(const FetParams& p, const Rules& rules, const std::string& name);
Layout tap(const TapParams& p, const Rules& rules, const std::string& name);

// Licons of a contact column at x within the diffusion span [y0, y1], centred
// or packed from a floor upwards
std::vector<Rect> licon_column(Coord x, Coord y0, Coord y1, const Rules& rules);
std::vector<Rect> licon_column_from(Coord x, Coord y0, Coord y1, Coord floor, const Rules& rules);

}  // namespace jevra
