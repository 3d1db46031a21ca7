// Run cache
#pragma once

#include "spice/result.h"

#include <filesystem>
#include <optional>
#include <string>

namespace apex::spice {

class Cache {
public:
    // Empty folder: $APEX_DRIFT_CACHE, else build/cache
    explicit Cache(std::filesystem::path folder = {});

    std::optional<Result> get(const std::string& key) const;
    void put(const std::string& key, const Result& result) const;
    const std::filesystem::path& folder() const { return folder_; }

private:
    std::filesystem::path entry(const std::string& key) const;
    std::filesystem::path folder_;
};

}  // namespace apex::spice
