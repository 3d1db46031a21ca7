// Fitted laws that the fit writes
#include "defect/fitted.h"

#include "common/error.h"
#include "common/files.h"
#include "common/text.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace apex::defect {

namespace {

const char* const law_header = "device,bias,which,K,mu_l,sigma_l,mu_u,sigma_u,N0,mu_N,sigma_N,noise_a,distance";

double finite_field(const std::string& text, const std::string& name, const std::string& where) {
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (text.empty() || end == start || *end != '\0' || !std::isfinite(value))
        throw InputError(where + ": " + name + " must be a finite number, not '" + text + "'");
    return value;
}

}  // namespace

std::vector<FittedLaw> read_fitted_laws(const std::filesystem::path& path) {
    if (!std::filesystem::is_regular_file(path))
        throw InputError(path.string() + " is missing; `apex-drift fit` writes it");
    std::istringstream in(read_file(path));
    std::vector<FittedLaw> laws;
    bool header = false;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        std::string where = path.string() + ":" + std::to_string(number);
        if (line.empty() || line[0] == '#')
            continue;
        if (!header) {
            if (line != law_header)
                throw InputError(where + ": expected the header " + law_header);
            header = true;
            continue;
        }
        auto fields = split_fields(line);
        if (fields.size() != 13)
            throw InputError(where + ": expected 13 fields, found " + std::to_string(fields.size()));
        FittedLaw law;
        law.device = fields[0];
        law.bias = fields[1];
        law.which = fields[2];
        if (law.which != "true" && law.which != "recovered")
            throw InputError(where + ": the law must be 'true' or 'recovered', not '" + law.which + "'");
        law.shift.k = finite_field(fields[3], "K", where);
        law.shift.mu_lower = finite_field(fields[4], "mu_l", where);
        law.shift.sigma_lower = finite_field(fields[5], "sigma_l", where);
        law.shift.mu_upper = finite_field(fields[6], "mu_u", where);
        law.shift.sigma_upper = finite_field(fields[7], "sigma_u", where);
        law.count.n0 = finite_field(fields[8], "N0", where);
        law.count.mu_n = finite_field(fields[9], "mu_N", where);
        law.count.sigma_n = finite_field(fields[10], "sigma_N", where);
        law.shift.validate(where);
        law.count.validate(where);
        laws.push_back(law);
    }
    if (laws.empty())
        throw InputError(path.string() + " holds no law");
    return laws;
}

const FittedLaw& recovered_law(const std::vector<FittedLaw>& laws, const std::string& device, const std::string& bias,
                               const std::filesystem::path& path) {
    for (const auto& law : laws)
        if (law.device == device && law.bias == bias && law.which == "recovered")
            return law;
    throw InputError(path.string() + " has no recovered law of " + device + " at the " + bias + " bias");
}

std::filesystem::path fit_folder(const std::string& corner) {
    return std::filesystem::path("build/mcf") / corner;
}

}  // namespace apex::defect
