#include "options.hpp"

#include "tables.hpp"

#include <algorithm>
#include <stdexcept>
#include <vector>

namespace jabrio {

Options::Options(int argc, char** argv, int first) {
    for (int index = first; index < argc; index += 2) {
        const std::string name = argv[index];
        if (name.rfind("--", 0) != 0 || name.size() < 3) throw std::runtime_error("expected an option, found " + name);
        if (index + 1 >= argc) throw std::runtime_error(name + " needs a value");
        if (!values_.emplace(name.substr(2), argv[index + 1]).second) throw std::runtime_error(name + " given twice");
    }
}

std::string Options::text(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end()) throw std::runtime_error("missing option --" + name);
    return found->second;
}

std::string Options::text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const { return parse_number(text(name), "--" + name); }

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

void Options::check_known(std::initializer_list<const char*> known) const {
    for (const auto& entry : values_)
        if (std::find_if(known.begin(), known.end(), [&](const char* name) { return entry.first == name; }) == known.end())
            throw std::runtime_error("unknown option --" + entry.first);
}

}  // namespace jabrio
