// Library header view in SI units
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/tree.h"

namespace cevtqa::liberty {

// Scale from the library's unit to SI (time_unit "1ns" gives 1e-9)
struct Units {
    double time = 0.0;
    double capacitance = 0.0;
    double voltage = 0.0;
    double current = 0.0;
    double leakagePower = 0.0;
    double resistance = 0.0;
};

// Fractions of the swing (50 percent is 0.5)
struct Thresholds {
    double inputRise = 0.0;
    double inputFall = 0.0;
    double outputRise = 0.0;
    double outputFall = 0.0;
    double slewLowerRise = 0.0;
    double slewUpperRise = 0.0;
    double slewLowerFall = 0.0;
    double slewUpperFall = 0.0;
};

// Indices in SI: seconds for transitions, farads for loads
struct Template {
    std::string name;
    std::string variable1;
    std::string variable2;
    std::vector<double> index1;
    std::vector<double> index2;
};

struct OperatingConditions {
    std::string name;
    double process = 0.0;
    double temperature = 0.0;  // Celsius
    double voltage = 0.0;      // volts
    // Lines of the group and of its attributes, for error messages
    int line = 0;
    int temperatureLine = 0;
    int voltageLine = 0;
};

struct Header {
    std::string file;
    std::string libraryName;
    Units units;
    // Raw unit strings as written, for repeating them in a written header
    std::string timeUnit, voltageUnit, currentUnit, leakagePowerUnit, pullingResistanceUnit;
    std::string capacitiveLoadUnit;  // "1,pf"
    Thresholds thresholds;
    double slewDerate = 1.0;
    double nomProcess = 0.0;
    double nomTemperature = 0.0;
    double nomVoltage = 0.0;  // volts
    OperatingConditions operating;
    std::map<std::string, Template> templates;
    // Lines of the library group and of the nominal values, for error messages
    int line = 0;
    int nomTemperatureLine = 0;
    int nomVoltageLine = 0;
};

// Helpers shared by the readers; all throw Error with the file and the value's line.
// A number is [+-]digits[.digits][e[+-]digits] (or .digits) with nothing else around it.
double parseNumber(const Value& value, const std::string& file);
// Numbers of a complex attribute such as index_1 ("1, 2, 3") or values ("1, 2", "3, 4"),
// separated by commas inside and across its values
std::vector<double> parseNumbers(const Attribute& attribute, const std::string& file);
// Scale of a template variable (input_net_transition -> units.time, ...); unknown names throw
double variableScale(const std::string& variable, const Units& units, const std::string& file, int line);

// Reads the header of a library group; throws Error with file and line on a missing or bad entry
Header readHeader(const Group& library, const std::string& file);

// Corner names such as typ_1p20V_25C or fast_1p32V_m40C
struct CornerName {
    std::string prefix;  // typ, slow, fast
    double voltage = 0.0;
    double temperature = 0.0;
};
CornerName parseCornerName(const std::string& name);  // throws std::invalid_argument

// Stops a corner whose operating conditions or nominal values disagree with its name;
// throws Error naming the file, the line and the value that disagrees
void checkCorner(const Header& header, const std::string& corner);

}  // namespace cevtqa::liberty
