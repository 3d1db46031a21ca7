// File helpers
#pragma once

#include <filesystem>
#include <string>

namespace apex {

// Read a whole file; a missing or unreadable file is an InputError naming it
std::string read_file(const std::filesystem::path& path);

// Write under a temporary name in the same folder, then rename, so a reader never sees half a file
void write_atomic(const std::filesystem::path& path, const std::string& text);

// Hex SHA-256 of a byte string (OpenSSL EVP)
std::string sha256_hex(const std::string& bytes);

}  // namespace apex
