// Commands of every stage
#pragma once

#include "cell/kit_error.h"
#include "cli/common.h"

#include <functional>

namespace apex::cli {

// Cells and library
std::filesystem::path library_report(const Settings& settings, const std::filesystem::path& library);

// Tables added to the judged cells before the library is written, with the runner of the characterization
using ExtraTables = std::function<void(std::vector<cell::CellRecord>&, liberty::KitHeader&, spice::Runner&)>;

// Characterize the cells, judge them and write the library and its report; the verdicts, none with --keep-all
std::vector<cell::CellVerdict> characterize_library(const Arguments& arguments, const Settings& settings,
                                                    const std::vector<std::string>& cells,
                                                    const std::filesystem::path& out,
                                                    const ExtraTables& extra = {});

int command_characterize(const Arguments& arguments);
int command_kit_report(const Arguments& arguments);
int command_grid(const Arguments& arguments);
int command_unseen(const Arguments& arguments);
int command_truth(const Arguments& arguments);
int command_header(const Arguments& arguments);

// Ageing derate
int command_derate(const Arguments& arguments);
int command_derate_figures(const Arguments& arguments);
int command_sigma_figures(const Arguments& arguments);
int command_sigma_grid(const Arguments& arguments);

// Timed paths
int command_paths(const Arguments& arguments);

// Devices
int command_idvg(const Arguments& arguments);
int command_delta_id(const Arguments& arguments);

// Defect traces and the MCF fit
int command_mcf(const Arguments& arguments);
int command_fit(const Arguments& arguments);
int command_fit_study(const Arguments& arguments);
int command_mcf_figures(const Arguments& arguments);
int command_mcf_guards(const Arguments& arguments);

}  // namespace apex::cli
