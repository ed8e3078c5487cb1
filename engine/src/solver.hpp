// z3 model with a resource budget

#pragma once

#include <algorithm>
#include <chrono>
#include <string>
#include <vector>

#include <z3++.h>

#include "engine.hpp"

namespace knitflop {

// Resource counted over every check of one run
struct Budget {
    std::uint64_t limit = 0;
    std::uint64_t used = 0;
    unsigned seed = 0;
};

class Model {
  public:
    Model(z3::context& context, Budget& budget, const std::string& level, const std::string& name,
          const char* logic = nullptr);

    // Declare variables
    z3::expr integer(const std::string& name);
    z3::expr boolean(const std::string& name);
    z3::expr bits(const std::string& name, unsigned width);

    // Assert a fact inside a named constraint group
    void add(const z3::expr& fact, const std::string& group);

    // Leave every group whose name starts with this prefix out of later checks
    void disable(const std::string& prefix) { disabled_.push_back(prefix); }

    // Take the groups of a disabled prefix into later checks again
    void enable(const std::string& prefix) {
        disabled_.erase(std::remove(disabled_.begin(), disabled_.end(), prefix), disabled_.end());
    }

    // Check under the budget; bounds are extra facts for this check only
    z3::check_result check(const std::vector<z3::expr>& bounds, const std::string& purpose);
    z3::model model() const { return solver_.get_model(); }
    std::int64_t value(const z3::expr& term) const;
    bool truth(const z3::expr& term) const;

    // Statistics of every check so far
    json statistics() const;
    [[noreturn]] void unsat(const std::string& purpose);

    z3::context& context;

  private:
    Budget& budget_;
    std::string level_, name_;
    z3::solver solver_;
    std::map<std::string, z3::expr> groups_;
    int variables_ = 0, assertions_ = 0;
    std::uint64_t used_ = 0;
    double seconds_ = 0;
    int checks_ = 0;
    json checks_log_ = json::array();
    std::vector<std::string> last_core_;
    std::vector<std::string> disabled_;
};

// Print one line of a solve's statistics
void print_statistics(const json& stats);

// Sum of 0/1 terms
z3::expr sum_true(z3::context& context, const std::vector<z3::expr>& terms);

}  // namespace knitflop
