#pragma once
#include <map>
#include <string>
#include <vector>

namespace op {

// SUBCIRCUITS
struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::map<std::string, std::string> params;  // defaults, as written
    std::vector<std::vector<std::string>> lines; // element lines, split into tokens
};

using Library = std::map<std::string, Subckt>;

// Reads .subckt blocks from SPICE text, lower-cased, with '+' continuations joined and
// comments removed. A block read twice must be the same both times.
void read_subckts(const std::string& text, Library& library);
void read_subckt_file(const std::string& path, Library& library);

// FLAT DEVICES
struct Device {
    std::string name;      // ngspice instance name, e.g. n.xlane.xfront.xctle.x1.n3
    std::string cell;      // subcircuit that holds it
    std::string local;     // its name inside that subcircuit
    std::string instance;  // hierarchical path of the subcircuit instance, e.g. xlane.xfront.xctle.x1
    std::string drain, gate, source, body;  // ngspice node names, "0" for ground
    std::string model;
    double nfin;
};

// Every N device under the given top-level X lines. Top-level nets keep their names.
// Throws on an unknown subcircuit, a port count mismatch or an nfin it cannot evaluate.
std::vector<Device> flatten(const Library& library, const std::vector<std::string>& top_lines);

// PARENT WITHOUT SOME CHILDREN
// A copy of a parent, renamed, with the instances of the dropped cells taken out. Each net that
// fed one of their flip-flop pins instead gets that pin's capacitance to the parent's vss.
// pin_loads maps "cell:pin" to farads for the input pins of the kit cells inside them.
std::string without_cells(const Library& library, const std::string& parent, const std::string& name,
                          const std::vector<std::string>& dropped, const std::map<std::string, double>& pin_loads);

// EXPRESSIONS
// Numbers with SPICE scale suffixes, names from scope, + - * / and parentheses.
double evaluate(const std::string& text, const std::map<std::string, double>& scope);

}
