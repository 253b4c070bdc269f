// ---------------------------------------------------------------------------
// gds_writer.hpp
// GDSII stream output of one cell
// ---------------------------------------------------------------------------
#pragma once

#include "layout.hpp"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace thx {

// Stream of library "thoxgrid" with one structure; all-zero dates keep it
// byte-for-byte repeatable.  Throws std::invalid_argument on bad input.
std::vector<std::uint8_t> gds_bytes(const CellLayout& cell);

// Written through PATH.part and renamed, so a failure leaves no file.
void write_gds(const CellLayout& cell, const std::string& path);
void write_gds_bytes(const std::vector<std::uint8_t>& bytes, const std::string& path);

// GDSII 8-byte real (excess-64, base 16)
std::array<std::uint8_t, 8> gds_real8_encode(double value);
double gds_real8_decode(const std::uint8_t* bytes);

// 1 to 32 characters of [A-Za-z0-9_]
bool valid_cell_name(const std::string& name);

}  // namespace thx
