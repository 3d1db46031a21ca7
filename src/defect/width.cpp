// Confidence width of a mean from a limited number of devices, by resampling
#include "defect/width.h"

#include "common/error.h"
#include "defect/laws.h"

#include <boost/random/gamma_distribution.hpp>
#include <boost/random/poisson_distribution.hpp>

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

    // Each test: x devices with Poisson counts of unit exponential shifts; the shifts of all devices together sum
    // to a gamma variate of the total count, which takes one draw instead of one a shift
    boost::random::poisson_distribution<unsigned, double> count_law(nt);
    std::vector<double> errors;
    for (std::size_t test = 0; test < m; ++test) {
        unsigned long count = 0;
        for (std::size_t device = 0; device < x; ++device)
            count += count_law(engine);
        double total = 0;
        if (count > 0) {
            boost::random::gamma_distribution<double> shift_sum(static_cast<double>(count));
            total = shift_sum(engine);
        }
        errors.push_back(std::fabs(total / static_cast<double>(x) / nt - 1));
    }
    std::sort(errors.begin(), errors.end());
    std::size_t at = static_cast<std::size_t>(std::ceil(0.95 * static_cast<double>(m))) - 1;
    return errors[at];
}

}  // namespace apex::defect
