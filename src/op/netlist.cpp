#include "op/netlist.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace op {

// TEXT
static std::string lower(std::string text) {
    for (char& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

// ngspice takes '$' or ';' after white space as the start of a comment.
static std::string strip_comment(const std::string& line) {
    for (size_t i = 1; i < line.size(); ++i)
        if ((line[i] == '$' || line[i] == ';') && std::isspace((unsigned char)line[i - 1])) return line.substr(0, i);
    return line;
}

// White space splits tokens except inside braces, so {2200/(k + m)} stays whole.
static std::vector<std::string> tokens_of(const std::string& line) {
    std::vector<std::string> tokens;
    std::string token;
    int depth = 0;
    for (char c : line) {
        if (c == '{') ++depth;
        if (c == '}') --depth;
        if (depth == 0 && std::isspace((unsigned char)c)) {
            if (!token.empty()) tokens.push_back(token);
            token.clear();
        } else {
            token += c;
        }
    }
    if (depth != 0) throw std::runtime_error("netlist: unbalanced braces in '" + line + "'");
    if (!token.empty()) tokens.push_back(token);
    return tokens;
}

static std::vector<std::string> logical_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*') continue;
        line = lower(strip_comment(line.substr(first)));
        if (line[0] == '+') {
            if (lines.empty()) throw std::runtime_error("netlist: continuation with no line before it");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

static bool is_assignment(const std::string& token) { return token.find('=') != std::string::npos; }

static std::pair<std::string, std::string> split_assignment(const std::string& token) {
    size_t equal = token.find('=');
    return {token.substr(0, equal), token.substr(equal + 1)};
}

// READING
void read_subckts(const std::string& text, Library& library) {
    Subckt* open = nullptr;
    Subckt current;
    for (const auto& line : logical_lines(text)) {
        auto tokens = tokens_of(line);
        if (tokens.empty()) continue;
        if (tokens[0] == ".subckt") {
            if (open) throw std::runtime_error("netlist: .subckt inside " + current.name);
            if (tokens.size() < 2) throw std::runtime_error("netlist: .subckt with no name");
            current = Subckt{};
            current.name = tokens[1];
            for (size_t i = 2; i < tokens.size(); ++i) {
                if (is_assignment(tokens[i])) {
                    auto assignment = split_assignment(tokens[i]);
                    current.params[assignment.first] = assignment.second;
                } else {
                    if (!current.params.empty())
                        throw std::runtime_error("netlist: port after parameters in " + current.name);
                    current.ports.push_back(tokens[i]);
                }
            }
            open = &current;
        } else if (tokens[0] == ".ends") {
            if (!open) throw std::runtime_error("netlist: .ends with no .subckt");
            auto found = library.find(current.name);
            if (found != library.end()) {
                const Subckt& old = found->second;
                if (old.ports != current.ports || old.params != current.params || old.lines != current.lines)
                    throw std::runtime_error("netlist: two different definitions of " + current.name);
            } else {
                library[current.name] = current;
            }
            open = nullptr;
        } else if (open && tokens[0][0] != '.') {
            current.lines.push_back(tokens);
        }
    }
    if (open) throw std::runtime_error("netlist: " + current.name + " has no .ends");
}

void read_subckt_file(const std::string& path, Library& library) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("netlist: cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();
    read_subckts(text.str(), library);
}

// EXPRESSIONS
namespace {

struct Parser {
    const std::string& text;
    const std::map<std::string, double>& scope;
    size_t at = 0;

    void skip() {
        while (at < text.size() && std::isspace((unsigned char)text[at])) ++at;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("expression '" + text + "': " + what);
    }

    double number() {
        const char* begin = text.c_str() + at;
        char* end = nullptr;
        double value = std::strtod(begin, &end);
        if (end == begin) fail("no number");
        at += end - begin;
        std::string suffix;
        while (at < text.size() && std::isalpha((unsigned char)text[at])) suffix += (char)std::tolower(text[at++]);
        if (suffix.rfind("meg", 0) == 0) return value * 1e6;
        if (suffix.empty()) return value;
        switch (suffix[0]) {
            case 'f': return value * 1e-15;
            case 'p': return value * 1e-12;
            case 'n': return value * 1e-9;
            case 'u': return value * 1e-6;
            case 'm': return value * 1e-3;
            case 'k': return value * 1e3;
            case 'g': return value * 1e9;
            case 't': return value * 1e12;
        }
        fail("unknown suffix " + suffix);
    }

    double primary() {
        skip();
        if (at >= text.size()) fail("ends early");
        char c = text[at];
        if (c == '(') {
            ++at;
            double value = sum();
            skip();
            if (at >= text.size() || text[at] != ')') fail("no closing parenthesis");
            ++at;
            return value;
        }
        if (c == '-') {
            ++at;
            return -primary();
        }
        if (c == '+') {
            ++at;
            return primary();
        }
        if (std::isdigit((unsigned char)c) || c == '.') return number();
        if (std::isalpha((unsigned char)c) || c == '_') {
            std::string name;
            while (at < text.size() && (std::isalnum((unsigned char)text[at]) || text[at] == '_'))
                name += (char)std::tolower(text[at++]);
            auto found = scope.find(name);
            if (found == scope.end()) fail("unknown name " + name);
            return found->second;
        }
        fail(std::string("unexpected '") + c + "'");
    }

    double product() {
        double value = primary();
        for (;;) {
            skip();
            if (at < text.size() && text[at] == '*') {
                ++at;
                value *= primary();
            } else if (at < text.size() && text[at] == '/') {
                ++at;
                double divisor = primary();
                if (divisor == 0) fail("division by zero");
                value /= divisor;
            } else {
                return value;
            }
        }
    }

    double sum() {
        double value = product();
        for (;;) {
            skip();
            if (at < text.size() && text[at] == '+') {
                ++at;
                value += product();
            } else if (at < text.size() && text[at] == '-') {
                ++at;
                value -= product();
            } else {
                return value;
            }
        }
    }
};

}  // namespace

double evaluate(const std::string& text, const std::map<std::string, double>& scope) {
    std::string body = text;
    if (body.size() >= 2 && body.front() == '{' && body.back() == '}') body = body.substr(1, body.size() - 2);
    Parser parser{body, scope};
    double value = parser.sum();
    parser.skip();
    if (parser.at != body.size()) parser.fail("trailing text");
    if (!std::isfinite(value)) parser.fail("not finite");
    return value;
}

// FLATTENING
namespace {

struct Frame {
    std::string instance;                     // empty at the top
    std::map<std::string, std::string> nets;  // local net to flat net
    std::map<std::string, double> scope;
};

std::string flat_net(const Frame& frame, const std::string& net) {
    if (net == "0" || net == "gnd") return "0";
    auto found = frame.nets.find(net);
    if (found != frame.nets.end()) return found->second;
    return frame.instance.empty() ? net : frame.instance + "." + net;
}

void expand(const Library& library, const std::string& cell, const std::vector<std::vector<std::string>>& lines,
            const Frame& frame, std::vector<Device>& devices, int depth) {
    if (depth > 32) throw std::runtime_error("netlist: hierarchy deeper than 32 under " + frame.instance);
    for (const auto& tokens : lines) {
        const std::string& name = tokens[0];
        if (name[0] == 'n') {
            if (tokens.size() < 6) throw std::runtime_error("netlist: short device line " + name + " in " + cell);
            Device device;
            device.name = frame.instance.empty() ? name : "n." + frame.instance + "." + name;
            device.cell = cell;
            device.local = name;
            device.instance = frame.instance;
            device.drain = flat_net(frame, tokens[1]);
            device.gate = flat_net(frame, tokens[2]);
            device.source = flat_net(frame, tokens[3]);
            device.body = flat_net(frame, tokens[4]);
            device.model = tokens[5];
            device.nfin = 0;
            for (size_t i = 6; i < tokens.size(); ++i) {
                if (!is_assignment(tokens[i])) continue;
                auto assignment = split_assignment(tokens[i]);
                if (assignment.first == "nfin") device.nfin = evaluate(assignment.second, frame.scope);
            }
            if (!(device.nfin > 0)) throw std::runtime_error("netlist: no fin count on " + device.name);
            devices.push_back(device);
        } else if (name[0] == 'x') {
            size_t last = tokens.size();
            while (last > 1 && is_assignment(tokens[last - 1])) --last;
            if (last < 2) throw std::runtime_error("netlist: instance " + name + " names no subcircuit");
            const std::string& child_name = tokens[last - 1];
            auto found = library.find(child_name);
            if (found == library.end())
                throw std::runtime_error("netlist: unknown subcircuit " + child_name + " for " + name);
            const Subckt& child = found->second;
            if (last - 2 != child.ports.size())
                throw std::runtime_error("netlist: " + name + " gives " + std::to_string(last - 2) + " nets to " +
                                         child_name + ", which has " + std::to_string(child.ports.size()) +
                                         " ports");
            Frame inner;
            inner.instance = frame.instance.empty() ? name : frame.instance + "." + name;
            for (size_t i = 0; i < child.ports.size(); ++i) inner.nets[child.ports[i]] = flat_net(frame, tokens[i + 1]);

            // Defaults that need corner parameters stay out of scope and fail only if used.
            for (const auto& param : child.params) {
                try {
                    inner.scope[param.first] = evaluate(param.second, {});
                } catch (const std::runtime_error&) {
                }
            }
            for (size_t i = last; i < tokens.size(); ++i) {
                auto assignment = split_assignment(tokens[i]);
                inner.scope[assignment.first] = evaluate(assignment.second, frame.scope);
            }
            expand(library, child_name, child.lines, inner, devices, depth + 1);
        }
    }
}

}  // namespace

std::vector<Device> flatten(const Library& library, const std::vector<std::string>& top_lines) {
    std::vector<std::vector<std::string>> lines;
    for (const auto& line : top_lines) {
        auto tokens = tokens_of(lower(line));
        if (tokens.empty()) continue;
        lines.push_back(tokens);
    }
    std::vector<Device> devices;
    expand(library, "", lines, Frame{}, devices, 0);
    return devices;
}

// PARENT WITHOUT SOME CHILDREN
static std::string joined(const std::vector<std::string>& tokens) {
    std::string text;
    for (const auto& token : tokens) text += (text.empty() ? "" : " ") + token;
    return text;
}

static std::string subckt_of(const std::vector<std::string>& tokens) {
    size_t last = tokens.size();
    while (last > 1 && is_assignment(tokens[last - 1])) --last;
    return tokens[last - 1];
}

std::string without_cells(const Library& library, const std::string& parent, const std::string& name,
                          const std::vector<std::string>& dropped, const std::map<std::string, double>& pin_loads) {
    auto found = library.find(parent);
    if (found == library.end()) throw std::runtime_error("netlist: no subcircuit " + parent);
    const Subckt& source = found->second;
    bool has_vss = false;
    for (const auto& port : source.ports) has_vss |= port == "vss";
    if (!has_vss) throw std::runtime_error("netlist: " + parent + " has no vss port for the pin loads");

    std::ostringstream text;
    text << ".subckt " << name;
    for (const auto& port : source.ports) text << " " << port;
    for (const auto& param : source.params) text << " " << param.first << "=" << param.second;
    text << "\n";

    std::map<std::string, double> load;  // parent net to farads
    int removed = 0;
    for (const auto& tokens : source.lines) {
        bool drop = false;
        if (tokens[0][0] == 'x')
            for (const auto& cell : dropped) drop |= subckt_of(tokens) == cell;
        if (!drop) {
            text << joined(tokens) << "\n";
            continue;
        }
        ++removed;
        const Subckt& child = library.at(subckt_of(tokens));
        std::map<std::string, std::string> outer;  // child port to parent net
        for (size_t i = 0; i < child.ports.size() && i + 1 < tokens.size(); ++i) outer[child.ports[i]] = tokens[i + 1];
        for (const auto& inner : child.lines) {
            if (inner[0][0] != 'x') continue;
            std::string cell = subckt_of(inner);
            auto kit = library.find(cell);
            if (kit == library.end()) throw std::runtime_error("netlist: unknown subcircuit " + cell);
            for (size_t i = 0; i < kit->second.ports.size() && i + 1 < inner.size(); ++i) {
                auto net = outer.find(inner[i + 1]);
                auto pin = pin_loads.find(cell + ":" + kit->second.ports[i]);
                if (net != outer.end() && pin != pin_loads.end()) load[net->second] += pin->second;
            }
        }
    }
    if (removed == 0) throw std::runtime_error("netlist: " + parent + " holds none of the cells to drop");
    for (const auto& entry : load) text << "cpin_" << entry.first << " " << entry.first << " vss " << entry.second << "\n";
    text << ".ends " << name << "\n";
    return text.str();
}

}
