#pragma once

#include "jevra/geometry.hpp"

#include <string>
#include <vector>

namespace jevra {

// GDSII stream: database unit 1 nm, user unit 1 um; fixed dates so that a
// rebuild gives the same bytes
void write_gds(const std::string& path, const std::vector<const Layout*>& cells,
               const std::string& library = "jevra");
void write_gds(const std::string& path, const Layout& cell);

std::vector<unsigned char> encode_real8(double value);

}  // namespace jevra
