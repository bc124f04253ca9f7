#pragma once

#include "jevra/cell.hpp"

#include <string>

namespace jevra {

// LEF abstract: site, size, signal pins on li1, rails on met1, OBS for the rest
std::string lef_text(const CellView& view, const std::string& name, const std::string& site,
                     const std::string& generator);
void write_lef(const std::string& path, const CellView& view, const std::string& name,
               const std::string& site, const std::string& generator);

}  // namespace jevra
