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

// The stream of one library "thoxgrid" holding one structure named
// cell.name: BOUNDARY elements for cell.shapes in the given order, a
// prBoundary box for cell.outline, TEXT elements for cell.labels.  Dates are
// all zero, so equal input gives equal bytes.  User unit 1e-3 (um),
// database unit 1e-9 m (1 nm).
//
// Throws std::invalid_argument for an empty rect or outline, a cell name
// that is empty, longer than 32 characters or has a character outside
// [A-Za-z0-9_], a label with empty text or a non-printable character, and a
// coordinate that does not fit 32 bits.
std::vector<std::uint8_t> gds_bytes(const CellLayout& cell);

// Writes gds_bytes(cell) to path + ".part" and renames it to path.  Throws
// std::runtime_error naming path on any I/O failure; the ".part" file is
// removed then.  Validation errors are std::invalid_argument as above.
void write_gds(const CellLayout& cell, const std::string& path);

// GDSII 8-byte real: sign bit, 7-bit excess-64 base-16 exponent, 56-bit
// mantissa in [1/16, 1), big-endian.  Every finite double in range converts
// exactly.  Zero gives eight zero bytes.  Throws std::invalid_argument for
// NaN, infinity and values whose exponent does not fit.
std::array<std::uint8_t, 8> gds_real8_encode(double value);
double gds_real8_decode(const std::uint8_t* bytes);

// Valid GDS structure / LEF macro name: 1 to 32 characters of [A-Za-z0-9_].
bool valid_cell_name(const std::string& name);

}  // namespace thx
