#include "params.hpp"

#include "measure.hpp"

#include <cmath>
#include <fstream>

namespace fantail {

namespace {

std::string trim(const std::string& text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

}  // namespace

Params::Params(std::set<std::string> numeric, std::set<std::string> textual, std::set<std::string> optional)
    : numeric_(std::move(numeric)), textual_(std::move(textual)), optional_(std::move(optional)) {
    for (const std::string& key : optional_)
        if (!numeric_.count(key) && !textual_.count(key)) throw ParamError("optional key " + key + " is not a key");
}

void Params::load(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParamError("cannot open " + path);

    std::string line;
    std::size_t row = 0;
    while (std::getline(file, line)) {
        ++row;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (trim(line).empty()) continue;

        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw ParamError(path + ":" + std::to_string(row) + ": expected key = value");
        store(trim(line.substr(0, equals)), trim(line.substr(equals + 1)),
              path + ":" + std::to_string(row), false);
    }
}

void Params::set(const std::string& assignment, const std::string& origin) {
    auto equals = assignment.find('=');
    if (equals == std::string::npos) throw ParamError(origin + ": expected key=value");
    store(trim(assignment.substr(0, equals)), trim(assignment.substr(equals + 1)), origin, true);
}

void Params::store(const std::string& key, const std::string& value, const std::string& origin,
                   bool replace) {
    if (!numeric_.count(key) && !textual_.count(key))
        throw ParamError(origin + ": unknown key '" + key + "'");
    if (value.empty()) throw ParamError(origin + ": no value for " + key);
    if (!replace && values_.count(key)) throw ParamError(origin + ": " + key + " given twice");
    if (numeric_.count(key)) {
        try {
            parse_number(value);
        } catch (const MeasureError& error) {
            throw ParamError(origin + ": " + key + ": " + error.what());
        }
    }
    values_[key] = value;
}

void Params::require_all() const {
    std::string missing;
    for (const auto* keys : {&numeric_, &textual_})
        for (const std::string& key : *keys)
            if (!values_.count(key) && !optional_.count(key)) missing += " " + key;
    if (!missing.empty()) throw ParamError("missing keys:" + missing);
}

double Params::number(const std::string& key) const {
    if (!numeric_.count(key)) throw ParamError("no numeric key " + key);
    return parse_number(values_.at(key));
}

long Params::integer(const std::string& key) const {
    double value = number(key);
    if (value != std::floor(value)) throw ParamError(key + " must be an integer");
    return static_cast<long>(value);
}

std::string Params::text(const std::string& key) const {
    if (!textual_.count(key)) throw ParamError("no text key " + key);
    return values_.at(key);
}

}  // namespace fantail
