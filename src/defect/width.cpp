// Confidence width of a mean from a limited number of devices, by resampling
#include "defect/width.h"

#include "common/error.h"
#include "defect/laws.h"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace apex::defect {

double resampled_width(double nt, std::size_t x, std::size_t m, std::uint64_t seed) {
    if (!(nt > 0) || x == 0 || m < 20)
        throw RunError("the resampled width needs a mean count above 0, devices and at least 20 tests");
    char name[64];
    std::snprintf(name, sizeof name, "width/%.9g/%zu", nt, x);
    Engine engine = stream(seed, name);

    // Each test: x devices, each the sum of a Poisson count of unit exponential shifts
    std::vector<double> errors;
    for (std::size_t test = 0; test < m; ++test) {
        double total = 0;
        for (std::size_t device = 0; device < x; ++device) {
            unsigned count = poisson(engine, nt);
            for (unsigned k = 0; k < count; ++k)
                total -= std::log1p(-uniform(engine));
        }
        errors.push_back(std::fabs(total / static_cast<double>(x) / nt - 1));
    }
    std::sort(errors.begin(), errors.end());
    std::size_t at = static_cast<std::size_t>(std::ceil(0.95 * static_cast<double>(m))) - 1;
    return errors[at];
}

}  // namespace apex::defect
