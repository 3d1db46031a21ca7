// Truth table and leakage from one DC deck
#include "cell/truth.h"

#include "common/error.h"
#include "spice/fields.h"

#include <cmath>

namespace apex::cell {

spice::Job truth_job(const Settings& settings, const CellNetlist& netlist, const std::filesystem::path& path) {
    spice::Job job;
    job.name = netlist.name + ".truth";
    job.template_name = "truth.sp";
    job.fields = spice::simulation_fields(settings);
    job.fields["CELL"] = netlist.name;
    job.fields["NETLIST"] = std::filesystem::absolute(path).string();

    std::string ports;
    for (const auto& port : netlist.ports)
        ports += (ports.empty() ? "" : " ") + node_of(port);
    job.fields["PORTS"] = ports;

    std::string sources;
    for (const auto& input : netlist.inputs)
        sources += "Vin_" + node_of(input) + " " + node_of(input) + " 0 dc 0\n";
    job.fields["INPUT_SOURCES"] = sources;
    job.fields["OUT"] = node_of(netlist.outputs[0]);

    // One operating point per vector, inputs set by alter
    std::string vectors;
    unsigned count = 1u << netlist.inputs.size();
    for (unsigned vector = 0; vector < count; ++vector) {
        std::string index = std::to_string(vector);
        for (std::size_t k = 0; k < netlist.inputs.size(); ++k)
            vectors += "alter vin_" + node_of(netlist.inputs[k]) + " dc = " +
                       spice::number(((vector >> k) & 1u) ? settings.vdd : 0.0) + "\n";
        vectors += "alter itest dc = 0\n";
        vectors += "op\n";
        vectors += "let level = v(" + node_of(netlist.outputs[0]) + ")\n";
        vectors += "let supply = -i(vvpwr) - i(vvpb)\n";
        vectors += "echo \"level_" + index + " = $&level\"\n";
        vectors += "echo \"supply_" + index + " = $&supply\"\n";
        vectors += "set held = \"$&level\"\n";

        // Second point with the test current; the first point's plot is gone by then, so its level is kept in a variable
        vectors += "alter itest dc = " + spice::number(test_current) + "\n";
        vectors += "op\n";
        vectors += "let shift = abs(v(" + node_of(netlist.outputs[0]) + ") - $held)\n";
        vectors += "echo \"shift_" + index + " = $&shift\"\n";
        vectors += "destroy all\n";
        job.measures.push_back("level_" + index);
        job.measures.push_back("supply_" + index);
        job.measures.push_back("shift_" + index);
    }
    job.fields["VECTORS"] = vectors;
    return job;
}

TruthResult read_truth(const CellNetlist& netlist, const spice::Result& result, double vdd) {
    TruthResult truth;
    truth.table.inputs = netlist.inputs;
    truth.table.output = netlist.outputs[0];
    unsigned count = 1u << netlist.inputs.size();
    for (unsigned vector = 0; vector < count; ++vector) {
        std::string index = std::to_string(vector);
        double level = result.at("level_" + index);
        int value;
        if (level > 0.9 * vdd)
            value = 1;
        else if (level < 0.1 * vdd)
            value = 0;
        else
            throw RunError("cell " + netlist.name + " output " + netlist.outputs[0] + " sits at " +
                           std::to_string(level) + " V for input vector " + index + ", not within 10 % of a rail");
        truth.table.values.push_back(value);

        // Current drawn from VPWR and VPB in A, to power in nW
        truth.leakage_nw.push_back(result.at("supply_" + index) * vdd * 1e9);

        double resistance = result.at("shift_" + index) / test_current;
        if (!(resistance > 0))
            throw RunError("cell " + netlist.name + " output " + netlist.outputs[0] + " did not move under " +
                           "the test current for input vector " + index);
        truth.output_resistance.push_back(resistance);
    }
    return truth;
}

}  // namespace apex::cell
