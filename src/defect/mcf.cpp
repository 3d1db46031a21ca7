// CMAXC, CMINC and MCF of a sampled current trace
#include "defect/mcf.h"

#include "common/error.h"
#include "common/csv.h"

#include <algorithm>
#include <cmath>

namespace apex::defect {

std::vector<Extremes> mcf_at(const std::vector<double>& trace, const std::vector<std::size_t>& ends) {
    if (trace.empty())
        throw RunError("MCF of an empty trace");
    std::vector<Extremes> out;
    double high = trace.front(), low = trace.front();
    std::size_t next = 0;
    for (std::size_t e = 0; e < ends.size(); ++e) {
        if (ends[e] >= trace.size())
            throw RunError("window end " + std::to_string(ends[e]) + " lies past a trace of " +
                           std::to_string(trace.size()) + " samples");
        if (e > 0 && ends[e] < ends[e - 1])
            throw RunError("window ends must rise");

        // Carry the running extremes on to this window's last sample
        for (; next <= ends[e]; ++next) {
            high = std::max(high, trace[next]);
            low = std::min(low, trace[next]);
        }
        out.push_back({high, low, high - low});
    }
    return out;
}

HandTrace read_hand_trace(const std::filesystem::path& path) {
    auto columns = read_number_rows(path, "t_s,i_na");
    HandTrace trace{columns.column(0), columns.column(1)};
    for (std::size_t k = 1; k < trace.t_s.size(); ++k)
        if (!(trace.t_s[k] > trace.t_s[k - 1]))
            throw InputError(path.string() + ":" + std::to_string(columns.lines[k]) + ": times must rise");
    return trace;
}

}  // namespace apex::defect
