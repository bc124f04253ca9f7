#include "check.hpp"

#include "jevra/gds.hpp"

#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iterator>

#include <unistd.h>

using namespace jevra;
using testing::same;
using testing::expect;

namespace fs = std::filesystem;

namespace {

std::string hex(const std::vector<unsigned char>& bytes) {
    std::ostringstream s;
    for (unsigned char b : bytes) s << std::uppercase << std::hex << std::setw(2) << std::setfill('0') << int(b);
    return s.str();
}

// The words are those that KLayout 0.30 writes in the UNITS record
void real8() {
    same(hex(encode_real8(1e-3)), std::string("3E4189374BC6A7F0"), "real8 of 1e-3");
    same(hex(encode_real8(1e-9)), std::string("3944B82FA09B5A54"), "real8 of 1e-9");
    same(hex(encode_real8(0.0)), std::string("0000000000000000"), "real8 of 0");
    same(hex(encode_real8(1.0)), std::string("4110000000000000"), "real8 of 1");
    same(hex(encode_real8(-1.0)), std::string("C110000000000000"), "real8 of -1");
    same(hex(encode_real8(-0.5)), std::string("C080000000000000"), "real8 of -0.5");
    same(hex(encode_real8(-1e-3)), std::string("BE4189374BC6A7F0"), "real8 of -1e-3");
    same(hex(encode_real8(16.0)), std::string("4210000000000000"), "real8 of 16");
    same(encode_real8(3.33).size(), size_t(8), "real8 length");
}

std::vector<unsigned char> slurp(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    return std::vector<unsigned char>(std::istreambuf_iterator<char>(in), {});
}

void writer(const fs::path& folder) {
    Layout good("good");
    good.add("met1", make_rect(0, -240, 480, 240));
    good.label("met1.label", "VGND", 240, 0);
    const fs::path good_path = folder / "good.gds";
    testing::no_throw([&] { write_gds(good_path.string(), good); }, "write an on-grid cell");
    auto bytes = slurp(good_path);
    expect(bytes.size() > 6, "good.gds is written");
    if (bytes.size() > 6) same(hex({bytes.begin(), bytes.begin() + 6}), std::string("000600020258"), "HEADER 600");

    Layout again("good");
    again.add("met1", make_rect(0, -240, 480, 240));
    again.label("met1.label", "VGND", 240, 0);
    const fs::path again_path = folder / "again.gds";
    write_gds(again_path.string(), again);
    expect(slurp(again_path) == bytes, "the same cell gives the same bytes");

    // a 3 nm vertex
    Layout off("offgrid");
    off.add("li1", make_rect(0, 0, 3, 170));
    const fs::path off_path = folder / "offgrid.gds";
    testing::throws_naming<std::runtime_error>([&] { write_gds(off_path.string(), off); }, {"off-grid", "li1", "offgrid"},
                                             "off-grid vertex");
}

}  // namespace

int main() {
    real8();
    const fs::path folder = fs::temp_directory_path() / ("jevra_test_gds_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    writer(folder);
    fs::remove_all(folder);
    return testing::result("gds");
}
