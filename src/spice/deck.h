// Deck templates and rendering
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace cevtqa::spice {

// Folder of the deck templates: CEVTQA_DECKS from the environment, else the source tree's decks/
std::string decksFolder();
std::string loadTemplate(const std::string& name);  // decks/NAME.sp.in; throws when missing

// Replaces every @KEY@; a key left in the text or a value never used throws std::runtime_error
std::string render(const std::string& text, const std::map<std::string, std::string>& values);

// "let NAME = vector(N)" followed by one assignment per element
std::string vectorLines(const std::string& name, const std::vector<double>& values);

// Number text that ngspice reads back exactly enough (9 significant digits)
std::string number(double value);

// Temperature that a deck sets with option temp, in C; every point of every deck takes it from here
double deckTemperature(double celsius);

// CORNER, VDD and MODELS of a corner, for every deck; each point carries its own temperature
std::map<std::string, std::string> cornerFields(const kit::Corner& corner);

// Node name of a cell port in the decks: supplies to vdd and 0, signals lower-cased
std::string nodeName(const std::string& port);

// Subcircuit ports as deck nodes, in port order
std::string portNodes(const std::vector<std::string>& ports);

// A DC source per node whose level is set point by point from the vector p_NODE
struct LevelSources {
    std::string params;   // .param lvl_NODE=0
    std::string sources;  // PREFIXNODE NODE 0 {lvl_NODE}
    std::string alter;    // loop lines that set lvl_NODE for point i
};
LevelSources levelSources(const std::vector<std::string>& nodes, const std::string& prefix);

}  // namespace cevtqa::spice
