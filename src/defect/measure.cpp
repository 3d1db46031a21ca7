// What a measurement reads from a trace before the fit: noise and two-level steps
#include "defect/measure.h"

#include "common/error.h"

#include <algorithm>
#include <cmath>

namespace apex::defect {

double noise_sigma(const std::vector<double>& trace) {
    if (trace.size() < 3)
        throw RunError("a noise estimate needs at least three samples");
    std::vector<double> squares(trace.size() - 1);
    for (std::size_t k = 1; k < trace.size(); ++k) {
        double difference = trace[k] - trace[k - 1];
        squares[k - 1] = difference * difference;
    }

    // Start from below: the lowest quarter of the absolute differences holds few steps of a fast defect. Every
    // tenth difference serves for the start, which the iteration then refines over all of them.
    std::vector<double> sample;
    for (std::size_t k = 0; k < squares.size(); k += 10)
        sample.push_back(squares[k]);
    std::nth_element(sample.begin(), sample.begin() + sample.size() / 4, sample.end());
    double sigma = std::sqrt(sample[sample.size() / 4]) / 0.3186393639643752;
    if (!(sigma > 0))
        return 0;

    // A normal clipped at three sigmas keeps 0.98658 of its sigma
    constexpr double clipped_share = 0.9865811;
    for (int round = 0; round < 50; ++round) {
        double limit = 9 * sigma * sigma, sum = 0, count = 0;
        for (double square : squares) {
            bool kept = square <= limit;
            sum += kept ? square : 0.0;
            count += kept ? 1.0 : 0.0;
        }
        double next = std::sqrt(sum / count) / clipped_share;
        bool settled = std::fabs(next - sigma) <= 1e-4 * sigma;
        sigma = next;
        if (settled)
            break;
    }

    // Differences of two samples carry twice the variance
    return sigma / std::sqrt(2.0);
}

double case_noise_sigma(std::vector<double> per_device) {
    if (per_device.empty())
        throw RunError("a case noise estimate needs at least one device");
    std::size_t at = per_device.size() / 10;
    std::nth_element(per_device.begin(), per_device.begin() + at, per_device.end());
    return per_device[at];
}

std::optional<double> two_level_step(const std::vector<double>& trace, double sigma) {
    if (!(sigma > 0) || trace.size() < 3)
        return std::nullopt;
    auto [low_it, high_it] = std::minmax_element(trace.begin(), trace.end());
    double low = *low_it - 3 * sigma, high = *high_it + 3 * sigma;
    double width = sigma / 2;
    std::size_t bins = static_cast<std::size_t>((high - low) / width) + 1;
    if (bins > 200000)
        return std::nullopt;

    // Histogram smoothed by a Gaussian of one sigma (two bins)
    std::vector<double> counts(bins, 0.0), smooth(bins, 0.0);
    for (double value : trace)
        counts[std::min(bins - 1, static_cast<std::size_t>((value - low) / width))] += 1;
    for (std::size_t b = 0; b < bins; ++b) {
        if (counts[b] == 0)
            continue;
        for (int offset = -8; offset <= 8; ++offset) {
            long target = static_cast<long>(b) + offset;
            if (target >= 0 && target < static_cast<long>(bins))
                smooth[target] += counts[b] * std::exp(-0.5 * (offset / 2.0) * (offset / 2.0));
        }
    }

    // Peaks that hold at least 1 % of the tallest
    double tallest = *std::max_element(smooth.begin(), smooth.end());
    std::vector<double> peaks;
    for (std::size_t b = 1; b + 1 < bins; ++b)
        if (smooth[b] > smooth[b - 1] && smooth[b] >= smooth[b + 1] && smooth[b] >= 0.01 * tallest)
            peaks.push_back(low + (static_cast<double>(b) + 0.5) * width);
    if (peaks.size() != 2 || peaks[1] - peaks[0] < 5 * sigma)
        return std::nullopt;
    return peaks[1] - peaks[0];
}

}  // namespace apex::defect
