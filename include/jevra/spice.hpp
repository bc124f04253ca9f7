#pragma once

#include <map>
#include <string>
#include <vector>

namespace jevra {

struct Device {
    std::string name;
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    std::string model;
    double w = 0;  // um
    double l = 0;  // um
    int nf = 1;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    const Device& device(const std::string& name) const;
};

// One .subckt of a SPICE file; sizes in um, as the kit's combined models
// take them under their own '.option scale'
Subcircuit read_subcircuit(const std::string& path, const std::string& name);

}  // namespace jevra
