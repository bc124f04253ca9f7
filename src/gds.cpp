#include "jevra/gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>

namespace jevra {

namespace {

enum Record : uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

class Stream {
public:
    void record(uint16_t type, const std::vector<unsigned char>& payload = {}) {
        size_t length = payload.size() + 4;
        if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
        put16(static_cast<uint16_t>(length));
        put16(type);
        bytes_.insert(bytes_.end(), payload.begin(), payload.end());
    }
    void int16s(uint16_t type, const std::vector<int>& values) {
        std::vector<unsigned char> p;
        for (int v : values) {
            p.push_back(static_cast<unsigned char>((v >> 8) & 0xFF));
            p.push_back(static_cast<unsigned char>(v & 0xFF));
        }
        record(type, p);
    }
    void int32s(uint16_t type, const std::vector<int32_t>& values) {
        std::vector<unsigned char> p;
        for (int32_t v : values) {
            auto u = static_cast<uint32_t>(v);
            for (int shift = 24; shift >= 0; shift -= 8)
                p.push_back(static_cast<unsigned char>((u >> shift) & 0xFF));
        }
        record(type, p);
    }
    void text(uint16_t type, std::string s) {
        if (s.size() % 2) s.push_back('\0');
        record(type, std::vector<unsigned char>(s.begin(), s.end()));
    }
    const std::vector<unsigned char>& bytes() const { return bytes_; }

private:
    void put16(uint16_t v) {
        bytes_.push_back(static_cast<unsigned char>(v >> 8));
        bytes_.push_back(static_cast<unsigned char>(v & 0xFF));
    }
    std::vector<unsigned char> bytes_;
};

const std::vector<int> kDate = {2026, 1, 1, 0, 0, 0};

}  // namespace

std::vector<unsigned char> encode_real8(double value) {
    std::vector<unsigned char> out(8, 0);
    if (value == 0.0) return out;
    unsigned char sign = 0;
    if (value < 0) {
        sign = 0x80;
        value = -value;
    }
    int exponent = 64;
    while (value >= 1.0) {
        value /= 16.0;
        ++exponent;
    }
    while (value < 1.0 / 16.0) {
        value *= 16.0;
        --exponent;
    }
    auto mantissa = static_cast<uint64_t>(std::llround(value * std::pow(2.0, 56)));
    if (mantissa >= (uint64_t(1) << 56)) {
        mantissa >>= 4;
        ++exponent;
    }
    out[0] = static_cast<unsigned char>(sign | (exponent & 0x7F));
    for (int i = 1; i < 8; ++i)
        out[i] = static_cast<unsigned char>((mantissa >> (8 * (7 - i))) & 0xFF);
    return out;
}

void write_gds(const std::string& path, const std::vector<const Layout*>& cells,
               const std::string& library) {
    Stream s;
    s.int16s(HEADER, {600});
    std::vector<int> dates = kDate;
    dates.insert(dates.end(), kDate.begin(), kDate.end());
    s.int16s(BGNLIB, dates);
    s.text(LIBNAME, library);
    auto units = encode_real8(1e-3);
    auto metres = encode_real8(1e-9);
    units.insert(units.end(), metres.begin(), metres.end());
    s.record(UNITS, units);

    for (const Layout* cell : cells) {
        s.int16s(BGNSTR, dates);
        s.text(STRNAME, cell->name());
        for (const auto& name : cell->layer_names()) {
            const LayerInfo& info = layer_info(name);
            for (const auto& polygon : cell->polygons(name)) {
                std::vector<int32_t> xy;
                for (auto it = polygon.begin(); it != polygon.end(); ++it) {
                    if (!on_grid(gtl::x(*it)) || !on_grid(gtl::y(*it)))
                        throw std::runtime_error("off-grid vertex on " + name + " in " +
                                                 cell->name());
                    xy.push_back(gtl::x(*it));
                    xy.push_back(gtl::y(*it));
                }
                if (xy.size() < 6) continue;
                xy.push_back(xy[0]);
                xy.push_back(xy[1]);
                if (xy.size() / 2 > 8191)
                    throw std::runtime_error("polygon with too many vertices on " + name);
                s.record(BOUNDARY);
                s.int16s(LAYER, {info.gds_layer});
                s.int16s(DATATYPE, {info.gds_datatype});
                s.int32s(XY, xy);
                s.record(ENDEL);
            }
        }
        for (const auto& l : cell->labels()) {
            const LayerInfo& info = layer_info(l.layer);
            s.record(TEXT);
            s.int16s(LAYER, {info.gds_layer});
            s.int16s(TEXTTYPE, {info.gds_datatype});
            s.int32s(XY, {l.x, l.y});
            s.text(STRING, l.text);
            s.record(ENDEL);
        }
        s.record(ENDSTR);
    }
    s.record(ENDLIB);

    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + path);
    out.write(reinterpret_cast<const char*>(s.bytes().data()),
              static_cast<std::streamsize>(s.bytes().size()));
}

void write_gds(const std::string& path, const Layout& cell) {
    write_gds(path, std::vector<const Layout*>{&cell});
}

}  // namespace jevra
