// Liberty writer for cevtqa corners
#include "liberty/writer.h"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace cevtqa::liberty {

namespace {

std::string number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string fraction(double value) { return number(value * 100.0); }

std::string list(const std::vector<double>& values, double unit) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) text += ", ";
        text += number(values[i] / unit);
    }
    return text;
}

double variableUnit(const std::string& variable, const Header& header) {
    return variableScale(variable, header.units, header.file, 0);
}

void writeTable(std::ostringstream& out, const TableOut& table, const Header& header) {
    auto found = header.templates.find(table.templateName);
    if (found == header.templates.end()) throw std::runtime_error("no template " + table.templateName);
    const auto& lookup = table.table;
    if (lookup.values.size() != lookup.index1.size() * lookup.index2.size())
        throw std::runtime_error("table " + table.kind + " has the wrong value count");
    double unit1 = variableUnit(found->second.variable1, header);
    double unit2 = variableUnit(found->second.variable2, header);

    out << "        " << table.kind << " (" << table.templateName << ") {\n";
    out << "          index_1 (\"" << list(lookup.index1, unit1) << "\");\n";
    out << "          index_2 (\"" << list(lookup.index2, unit2) << "\");\n";
    out << "          values ( \\\n";
    for (std::size_t i = 0; i < lookup.index1.size(); ++i) {
        std::vector<double> row(lookup.values.begin() + i * lookup.index2.size(),
                                lookup.values.begin() + (i + 1) * lookup.index2.size());
        out << "            \"" << list(row, header.units.time) << "\""
            << (i + 1 < lookup.index1.size() ? ", \\\n" : " \\\n");
    }
    out << "          );\n";
    out << "        }\n";
}

}  // namespace

std::string writeHeader(const Header& shipped, const std::string& libraryName, const std::string& comment) {
    std::ostringstream out;
    const auto& t = shipped.thresholds;
    out << "/* " << comment << " */\n";
    out << "library (" << libraryName << ") {\n";
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : \"" << shipped.timeUnit << "\";\n";
    out << "  voltage_unit : \"" << shipped.voltageUnit << "\";\n";
    out << "  current_unit : \"" << shipped.currentUnit << "\";\n";
    out << "  leakage_power_unit : \"" << shipped.leakagePowerUnit << "\";\n";
    if (!shipped.pullingResistanceUnit.empty())
        out << "  pulling_resistance_unit : \"" << shipped.pullingResistanceUnit << "\";\n";
    out << "  capacitive_load_unit (" << shipped.capacitiveLoadUnit << ");\n";
    out << "  input_threshold_pct_rise : " << fraction(t.inputRise) << ";\n";
    out << "  input_threshold_pct_fall : " << fraction(t.inputFall) << ";\n";
    out << "  output_threshold_pct_rise : " << fraction(t.outputRise) << ";\n";
    out << "  output_threshold_pct_fall : " << fraction(t.outputFall) << ";\n";
    out << "  slew_lower_threshold_pct_rise : " << fraction(t.slewLowerRise) << ";\n";
    out << "  slew_upper_threshold_pct_rise : " << fraction(t.slewUpperRise) << ";\n";
    out << "  slew_lower_threshold_pct_fall : " << fraction(t.slewLowerFall) << ";\n";
    out << "  slew_upper_threshold_pct_fall : " << fraction(t.slewUpperFall) << ";\n";
    out << "  slew_derate_from_library : " << number(shipped.slewDerate) << ";\n";
    out << "  nom_process : " << number(shipped.nomProcess) << ";\n";
    out << "  nom_temperature : " << number(shipped.nomTemperature) << ";\n";
    out << "  nom_voltage : " << number(shipped.nomVoltage / shipped.units.voltage) << ";\n";
    out << "  operating_conditions (" << libraryName << ") {\n";
    out << "    process : " << number(shipped.operating.process) << ";\n";
    out << "    temperature : " << number(shipped.operating.temperature) << ";\n";
    out << "    voltage : " << number(shipped.operating.voltage / shipped.units.voltage) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << libraryName << ";\n";
    for (const auto& [name, templ] : shipped.templates) {
        bool power = templ.variable1 == "input_transition_time";
        out << "  " << (power ? "power_lut_template" : "lu_table_template") << " (" << name << ") {\n";
        out << "    variable_1 : " << templ.variable1 << ";\n";
        if (!templ.variable2.empty()) out << "    variable_2 : " << templ.variable2 << ";\n";
        out << "    index_1 (\"" << list(templ.index1, variableUnit(templ.variable1, shipped)) << "\");\n";
        if (!templ.variable2.empty())
            out << "    index_2 (\"" << list(templ.index2, variableUnit(templ.variable2, shipped)) << "\");\n";
        out << "  }\n";
    }
    return out.str();
}

std::string writeCell(const CellOut& cell, const Header& header, const std::string& comment) {
    std::ostringstream out;
    out << "/* " << comment << " */\n";
    out << "  cell (" << cell.name << ") {\n";
    out << "    area : " << number(cell.area) << ";\n";
    out << "    cell_leakage_power : " << number(cell.cellLeakage / header.units.leakagePower) << ";\n";
    for (const auto& leakage : cell.leakage) {
        out << "    leakage_power () {\n";
        out << "      when : \"" << leakage.when << "\";\n";
        out << "      value : " << number(leakage.watts / header.units.leakagePower) << ";\n";
        out << "    }\n";
    }
    for (const auto& pin : cell.pins) {
        out << "    pin (" << pin.name << ") {\n";
        out << "      direction : " << pin.direction << ";\n";
        if (pin.direction == "input" || !pin.threeState.empty()) {
            out << "      capacitance : " << number(pin.capacitance / header.units.capacitance) << ";\n";
            out << "      rise_capacitance : " << number(pin.riseCapacitance / header.units.capacitance) << ";\n";
            out << "      fall_capacitance : " << number(pin.fallCapacitance / header.units.capacitance) << ";\n";
        }
        if (pin.maxTransition > 0.0) out << "      max_transition : " << number(pin.maxTransition / header.units.time) << ";\n";
        if (pin.maxCapacitance > 0.0)
            out << "      max_capacitance : " << number(pin.maxCapacitance / header.units.capacitance) << ";\n";
        if (!pin.function.empty()) out << "      function : \"" << pin.function << "\";\n";
        if (!pin.threeState.empty()) out << "      three_state : \"" << pin.threeState << "\";\n";
        for (const auto& timing : pin.timings) {
            out << "      timing () {\n";
            out << "        related_pin : \"" << timing.relatedPin << "\";\n";
            out << "        timing_sense : " << timing.timingSense << ";\n";
            out << "        timing_type : " << timing.timingType << ";\n";
            if (!timing.when.empty()) {
                out << "        when : \"" << timing.when << "\";\n";
                out << "        sdf_cond : \"" << timing.when << "\";\n";
            }
            for (const auto& table : timing.tables) writeTable(out, table, header);
            out << "      }\n";
        }
        out << "    }\n";
    }
    out << "  }\n";
    return out.str();
}

}  // namespace cevtqa::liberty
