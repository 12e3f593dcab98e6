#include "wave.h"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace meas {

const std::vector<double>& Wave::col(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return cols[i];
    throw std::runtime_error("wave: no column " + name);
}

bool Wave::has(const std::string& name) const {
    return std::find(names.begin(), names.end(), name) != names.end();
}

static double parse_number(const std::string& token, const std::string& path, size_t line) {
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0')
        throw std::runtime_error(path + ":" + std::to_string(line) + ": bad number '" + token + "'");
    return value;
}

Wave read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("wave: cannot open " + path);

    Wave wave;
    std::string text;
    if (!std::getline(in, text)) throw std::runtime_error("wave: empty file " + path);
    std::istringstream header(text);
    std::string token;
    header >> token;  // scale name
    while (header >> token) wave.names.push_back(token);
    if (wave.names.empty()) throw std::runtime_error("wave: no vector names in " + path);
    wave.cols.resize(wave.names.size());

    size_t line = 1;
    while (std::getline(in, text)) {
        ++line;
        if (text.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream row(text);
        std::vector<std::string> tokens;
        while (row >> token) tokens.push_back(token);
        if (tokens.size() != wave.names.size() + 1)
            throw std::runtime_error(path + ":" + std::to_string(line) + ": expected " +
                                     std::to_string(wave.names.size() + 1) + " columns");
        wave.scale.push_back(parse_number(tokens[0], path, line));
        for (size_t i = 0; i < wave.names.size(); ++i)
            wave.cols[i].push_back(parse_number(tokens[i + 1], path, line));
    }
    if (wave.scale.size() < 2) throw std::runtime_error("wave: fewer than two rows in " + path);
    return wave;
}

double at(const std::vector<double>& scale, const std::vector<double>& y, double x) {
    if (scale.size() != y.size() || scale.size() < 2) throw std::runtime_error("wave: bad vectors");
    if (x < scale.front() || x > scale.back()) throw std::runtime_error("wave: outside the scale");
    auto upper = std::upper_bound(scale.begin(), scale.end(), x);
    size_t i = std::min<size_t>(std::max<long>(upper - scale.begin(), 1), scale.size() - 1);
    double x0 = scale[i - 1], x1 = scale[i];
    if (x1 == x0) return y[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (x - x0) / (x1 - x0);
}

}
