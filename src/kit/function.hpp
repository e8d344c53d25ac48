// Liberty boolean functions
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dewl::kit {

// A pin's function as Liberty writes it, such as (A&!SLEEP). Inversion binds first, then XOR, then AND, then OR,
// each from left to right; ! and ' invert, & * and a space are AND, | and + are OR, ^ is XOR, 0 and 1 are constants.
class Function {
public:
    // A garbled text is an error naming the text and the column
    explicit Function(const std::string& text);

    // The pins it names, in order of first use
    const std::vector<std::string>& pins() const { return pins_; }

    // A pin with no level is an error naming it
    bool evaluate(const std::map<std::string, int>& levels) const;

private:
    class Reader;
    enum class Kind { pin, constant, invert, both, either, differ };
    struct Step {
        Kind kind;
        size_t pin = 0;
        bool value = false;
    };

    std::vector<Step> steps_;
    std::vector<std::string> pins_;
};

}  // namespace dewl::kit
