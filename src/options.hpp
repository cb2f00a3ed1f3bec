#pragma once

#include <map>
#include <string>

namespace jabrio {

// --name value pairs after the tool's own words
class Options {
public:
    Options(int argc, char** argv, int first);
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    bool has(const std::string& name) const { return values_.count(name) > 0; }
    void check_known(std::initializer_list<const char*> known) const;

private:
    std::map<std::string, std::string> values_;
};

}  // namespace jabrio
