#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace fantail {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Params {
public:
    // optional keys may be left out of a file, and every other key is required
    Params(std::set<std::string> numeric, std::set<std::string> textual, std::set<std::string> optional = {});

    void load(const std::string& path);
    void set(const std::string& assignment, const std::string& origin);
    void require_all() const;
    bool has(const std::string& key) const { return values_.count(key) > 0; }

    double number(const std::string& key) const;
    long integer(const std::string& key) const;
    std::string text(const std::string& key) const;

private:
    void store(const std::string& key, const std::string& value, const std::string& origin,
               bool replace);

    std::set<std::string> numeric_;
    std::set<std::string> textual_;
    std::set<std::string> optional_;
    std::map<std::string, std::string> values_;
};

}  // namespace fantail
