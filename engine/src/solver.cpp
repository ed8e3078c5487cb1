// z3 model with a resource budget

#include <algorithm>
#include <cstdlib>
#include <iomanip>
#include <iostream>

#include "solver.hpp"

namespace knitflop {

Model::Model(z3::context& z3_context, Budget& budget, const std::string& level, const std::string& name,
             const char* logic)
    : context(z3_context), budget_(budget), level_(level), name_(name),
      solver_(logic ? z3::solver(z3_context, logic) : z3::solver(z3_context)) {
    z3::params parameters(context);
    parameters.set("random_seed", budget.seed);
    solver_.set(parameters);
}

z3::expr Model::integer(const std::string& name) {
    ++variables_;
    return context.int_const(name.c_str());
}

z3::expr Model::bits(const std::string& name, unsigned width) {
    ++variables_;
    return context.bv_const(name.c_str(), width);
}

z3::expr Model::boolean(const std::string& name) {
    ++variables_;
    return context.bool_const(name.c_str());
}

void Model::add(const z3::expr& fact, const std::string& group) {
    auto found = groups_.find(group);
    if (found == groups_.end()) {
        found = groups_.emplace(group, context.bool_const(("group:" + group).c_str())).first;
    }
    solver_.add(z3::implies(found->second, fact));
    ++assertions_;
}

static std::uint64_t resource_count(const z3::solver& solver) {
    z3::stats stats = solver.statistics();
    for (unsigned index = 0; index < stats.size(); ++index)
        if (stats.key(index) == "rlimit count")
            return stats.is_uint(index) ? stats.uint_value(index)
                                        : static_cast<std::uint64_t>(stats.double_value(index) + 0.5);
    return 0;
}

z3::check_result Model::check(const std::vector<z3::expr>& bounds, const std::string& purpose) {
    // Give this check what is left of the budget
    if (budget_.used >= budget_.limit)
        fail(limit_reached, level_ + " " + name_ + ": rlimit of " + std::to_string(budget_.limit) +
                                " used up before " + purpose);
    z3::params parameters(context);
    parameters.set("rlimit", static_cast<unsigned>(std::min<std::uint64_t>(budget_.limit - budget_.used, 4000000000u)));
    parameters.set("random_seed", budget_.seed);
    solver_.set(parameters);

    // Check with every group and the bounds assumed
    z3::expr_vector assumptions(context);
    for (auto& [group, literal] : groups_) {
        bool off = false;
        for (const std::string& prefix : disabled_) off = off || group.rfind(prefix, 0) == 0;
        if (!off) assumptions.push_back(literal);
    }
    std::vector<z3::expr> bound_literals;
    for (std::size_t index = 0; index < bounds.size(); ++index) {
        z3::expr literal = context.bool_const(("bound:" + purpose + ":" + std::to_string(checks_) + ":" +
                                               std::to_string(index)).c_str());
        solver_.add(z3::implies(literal, bounds[index]));
        assumptions.push_back(literal);
    }
    std::uint64_t before = resource_count(solver_);
    auto start = std::chrono::steady_clock::now();
    z3::check_result result = solver_.check(assumptions);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::uint64_t after = resource_count(solver_);
    std::uint64_t spent = after >= before ? after - before : after;
    budget_.used += spent;
    used_ += spent;
    seconds_ += seconds;
    ++checks_;

    // Record the check
    std::string verdict = result == z3::sat ? "sat" : result == z3::unsat ? "unsat" : "unknown";
    if (std::getenv("KNITFLOP_DEBUG"))
        std::cerr << "    check " << level_ << " " << name_ << " " << purpose << ": " << verdict << " rlimit " << spent
                  << " seconds " << seconds << "\n";
    checks_log_.push_back({{"purpose", purpose}, {"result", verdict}, {"rlimit", spent}, {"seconds", seconds}});
    last_core_.clear();
    if (result == z3::unsat) {
        z3::expr_vector core = solver_.unsat_core();
        for (unsigned index = 0; index < core.size(); ++index) last_core_.push_back(core[index].to_string());
        if (std::getenv("KNITFLOP_DEBUG")) {
            std::cerr << "      core:";
            for (const std::string& literal : last_core_) std::cerr << " " << literal;
            std::cerr << "\n";
        }
    }
    if (result == z3::unknown) {
        std::string reason = solver_.reason_unknown();
        if (reason.find("resource") != std::string::npos || reason.find("rlimit") != std::string::npos ||
            budget_.used >= budget_.limit)
            fail(limit_reached, level_ + " " + name_ + ": rlimit of " + std::to_string(budget_.limit) +
                                    " reached during " + purpose + " (" + reason + ")");
        fail(undecided, level_ + " " + name_ + ": z3 could not decide " + purpose + " (" + reason + ")");
    }
    return result;
}

void Model::unsat(const std::string& purpose) {
    std::string groups;
    for (const std::string& literal : last_core_) {
        if (literal.rfind("group:", 0) == 0 || literal.rfind("|group:", 0) == 0) {
            if (!groups.empty()) groups += ", ";
            std::string name = literal;
            name.erase(std::remove(name.begin(), name.end(), '|'), name.end());
            groups += name.substr(6);
        }
    }
    fail(unsatisfiable, level_ + " " + name_ + ": " + purpose + " is unsat; failing constraint groups: " +
                            (groups.empty() ? "the bound alone" : groups));
}

std::int64_t Model::value(const z3::expr& term) const {
    z3::expr result = solver_.get_model().eval(term, true);
    if (result.is_bv()) {
        std::uint64_t number = 0;
        if (!result.is_numeral_u64(number)) fail(undecided, "model value is not a number: " + result.to_string());
        return static_cast<std::int64_t>(number);
    }
    std::int64_t number = 0;
    if (!result.is_numeral_i64(number)) fail(undecided, "model value is not an integer: " + result.to_string());
    return number;
}

bool Model::truth(const z3::expr& term) const {
    return solver_.get_model().eval(term, true).is_true();
}

json Model::statistics() const {
    json stats = {{"level", level_},       {"name", name_},         {"variables", variables_},
                  {"assertions", assertions_}, {"rlimit_used", used_}, {"seconds", seconds_},
                  {"checks", checks_log_}};
    z3::stats z3_stats = solver_.statistics();
    json own;
    for (unsigned index = 0; index < z3_stats.size(); ++index) {
        if (z3_stats.is_uint(index)) own[z3_stats.key(index)] = z3_stats.uint_value(index);
        else own[z3_stats.key(index)] = z3_stats.double_value(index);
    }
    stats["z3"] = own;
    return stats;
}

void print_statistics(const json& stats) {
    std::cout << "  " << std::left << std::setw(9) << stats["level"].get<std::string>() << " "
              << std::setw(22) << stats["name"].get<std::string>() << " rlimit " << std::setw(10)
              << stats["rlimit_used"].get<std::uint64_t>() << " variables " << std::setw(5)
              << stats["variables"].get<int>() << " assertions " << std::setw(6) << stats["assertions"].get<int>()
              << " checks " << std::setw(3) << stats["checks"].size() << " seconds " << std::fixed
              << std::setprecision(2) << stats["seconds"].get<double>() << "\n";
}

z3::expr sum_true(z3::context& context, const std::vector<z3::expr>& terms) {
    z3::expr total = context.int_val(0);
    for (const z3::expr& term : terms) total = total + z3::ite(term, context.int_val(1), context.int_val(0));
    return total;
}

}  // namespace knitflop
