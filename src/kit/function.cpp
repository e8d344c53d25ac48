// Liberty boolean functions
#include "kit/function.hpp"

#include <algorithm>
#include <cctype>

#include "util/error.hpp"

namespace dewl::kit {

// Recursive descent over the text, writing the steps in postfix order
class Function::Reader {
public:
    Reader(const std::string& text, Function& function) : text_(text), function_(function) {}

    void read() {
        either();
        skipSpace();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        if (function_.steps_.empty()) fail("no expression");
    }

private:
    const std::string& text_;
    Function& function_;
    size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error("function '" + text_ + "': " + what + " at column " + std::to_string(at_ + 1));
    }

    void skipSpace() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool take(const std::string& choices) {
        skipSpace();
        if (at_ < text_.size() && choices.find(text_[at_]) != std::string::npos) {
            ++at_;
            return true;
        }
        return false;
    }

    void push(Kind kind) { function_.steps_.push_back({kind, 0, false}); }

    // Terms joined by | or +
    void either() {
        both();
        while (take("|+")) {
            both();
            push(Kind::either);
        }
    }

    // Terms joined by & or *, or written side by side
    void both() {
        differ();
        while (true) {
            if (take("&*")) {
                differ();
            } else if (startsOperand()) {
                differ();
            } else {
                return;
            }
            push(Kind::both);
        }
    }

    bool startsOperand() {
        skipSpace();
        if (at_ >= text_.size()) return false;
        char c = text_[at_];
        return c == '(' || c == '!' || c == '_' || std::isalnum(static_cast<unsigned char>(c));
    }

    // Terms joined by ^
    void differ() {
        invert();
        while (take("^")) {
            invert();
            push(Kind::differ);
        }
    }

    // A leading ! or any number of trailing '
    void invert() {
        if (take("!")) {
            invert();
            push(Kind::invert);
            return;
        }
        operand();
        while (take("'")) push(Kind::invert);
    }

    void operand() {
        skipSpace();
        if (at_ >= text_.size()) fail("expected a pin name or '('");
        if (take("(")) {
            either();
            if (!take(")")) fail("expected ')'");
            return;
        }
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (start == at_) fail("expected a pin name or '('");
        std::string name = text_.substr(start, at_ - start);

        // Add the constants 0 and 1, and pins by name
        if (name == "0" || name == "1") {
            function_.steps_.push_back({Kind::constant, 0, name == "1"});
            return;
        }
        if (std::isdigit(static_cast<unsigned char>(name.front()))) {
            at_ = start;
            fail("'" + name + "' is neither a pin name nor 0 or 1");
        }
        auto& pins = function_.pins_;
        size_t index = std::find(pins.begin(), pins.end(), name) - pins.begin();
        if (index == pins.size()) pins.push_back(name);
        function_.steps_.push_back({Kind::pin, index, false});
    }
};

Function::Function(const std::string& text) { Reader(text, *this).read(); }

bool Function::evaluate(const std::map<std::string, int>& levels) const {
    for (const std::string& pin : pins_)
        if (!levels.count(pin)) throw Error("no level for input " + pin);
    std::vector<bool> stack;
    for (const Step& step : steps_) {
        if (step.kind == Kind::pin) {
            stack.push_back(levels.at(pins_[step.pin]) != 0);
        } else if (step.kind == Kind::constant) {
            stack.push_back(step.value);
        } else if (step.kind == Kind::invert) {
            stack.back() = !stack.back();
        } else {
            bool right = stack.back();
            stack.pop_back();
            bool left = stack.back();
            if (step.kind == Kind::both) stack.back() = left && right;
            else if (step.kind == Kind::either) stack.back() = left || right;
            else stack.back() = left != right;
        }
    }
    return stack.back();
}

}  // namespace dewl::kit
