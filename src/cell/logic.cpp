// Truth tables, Liberty functions and arc groups
#include "cell/logic.h"

#include "common/error.h"
#include "liberty/condition.h"

#include <algorithm>
#include <set>

namespace apex::cell {

const char* sense_name(Sense sense) {
    return sense == Sense::positive_unate ? "positive_unate" : "negative_unate";
}

namespace {

// An implicant: bits where mask is set are fixed to the bits of value
struct Implicant {
    unsigned value;
    unsigned mask;
    bool operator<(const Implicant& other) const {
        return value != other.value ? value < other.value : mask < other.mask;
    }
    bool operator==(const Implicant& other) const { return value == other.value && mask == other.mask; }
    bool covers(unsigned vector) const { return (vector & mask) == value; }
};

int bit_count(unsigned value) {
    int count = 0;
    for (; value; value &= value - 1)
        ++count;
    return count;
}

// Prime implicants by Quine-McCluskey merging
std::vector<Implicant> prime_implicants(const std::vector<unsigned>& minterms, unsigned full) {
    std::set<Implicant> current;
    for (unsigned term : minterms)
        current.insert({term, full});
    std::set<Implicant> primes;
    while (!current.empty()) {
        std::set<Implicant> next;
        std::set<Implicant> merged;
        for (auto a = current.begin(); a != current.end(); ++a) {
            for (auto b = std::next(a); b != current.end(); ++b) {
                if (a->mask != b->mask)
                    continue;
                unsigned difference = a->value ^ b->value;
                if (bit_count(difference) != 1)
                    continue;
                next.insert({a->value & ~difference, a->mask & ~difference});
                merged.insert(*a);
                merged.insert(*b);
            }
        }
        for (const auto& term : current)
            if (!merged.count(term))
                primes.insert(term);
        current = next;
    }
    return {primes.begin(), primes.end()};
}

// Smallest cover: fewest implicants, then fewest literals (inputs are few)
std::vector<Implicant> smallest_cover(const std::vector<Implicant>& primes, const std::vector<unsigned>& minterms) {
    std::size_t count = primes.size();
    std::vector<Implicant> best;
    int best_literals = 0;
    for (unsigned long choice = 1; choice < (1ul << count); ++choice) {
        std::vector<Implicant> chosen;
        int literals = 0;
        for (std::size_t i = 0; i < count; ++i)
            if (choice & (1ul << i)) {
                chosen.push_back(primes[i]);
                literals += bit_count(primes[i].mask);
            }
        if (!best.empty() && (chosen.size() > best.size() || (chosen.size() == best.size() && literals >= best_literals)))
            continue;
        bool covered = std::all_of(minterms.begin(), minterms.end(), [&](unsigned term) {
            return std::any_of(chosen.begin(), chosen.end(), [&](const Implicant& p) { return p.covers(term); });
        });
        if (covered) {
            best = chosen;
            best_literals = literals;
        }
    }
    return best;
}

}  // namespace

std::string liberty_function(const TruthTable& table) {
    unsigned count = 1u << table.inputs.size();
    if (table.values.size() != count)
        throw InputError("truth table of " + table.output + " has " + std::to_string(table.values.size()) +
                         " rows for " + std::to_string(table.inputs.size()) + " inputs");
    std::vector<unsigned> minterms;
    for (unsigned vector = 0; vector < count; ++vector)
        if (table.values[vector])
            minterms.push_back(vector);
    if (minterms.empty())
        return "0";
    if (minterms.size() == count)
        return "1";

    unsigned full = count - 1;
    auto cover = smallest_cover(prime_implicants(minterms, full), minterms);

    std::vector<std::string> products;
    for (const auto& implicant : cover) {
        std::string product;
        for (std::size_t k = 0; k < table.inputs.size(); ++k) {
            if (!(implicant.mask & (1u << k)))
                continue;
            if (!product.empty())
                product += "&";
            product += ((implicant.value >> k) & 1u) ? table.inputs[k] : "!" + table.inputs[k];
        }
        products.push_back("(" + product + ")");
    }
    std::sort(products.begin(), products.end());
    std::string out;
    for (const auto& product : products)
        out += (out.empty() ? "" : " | ") + product;
    return out;
}

bool evaluate(const std::string& function, const std::map<std::string, int>& values) {
    return liberty::evaluate_function(function, values);
}

unsigned vector_of(const TruthTable& table, const SideState& state, const std::string& pin, int level) {
    unsigned vector = 0;
    for (std::size_t k = 0; k < table.inputs.size(); ++k) {
        int value;
        if (table.inputs[k] == pin) {
            value = level;
        } else {
            auto found = state.find(table.inputs[k]);
            if (found == state.end())
                throw InputError("side state has no value for " + table.inputs[k]);
            value = found->second;
        }
        if (value)
            vector |= 1u << k;
    }
    return vector;
}

std::vector<ArcGroup> arc_groups(const TruthTable& table) {
    std::vector<ArcGroup> groups;
    unsigned count = 1u << table.inputs.size();
    for (std::size_t k = 0; k < table.inputs.size(); ++k) {
        ArcGroup positive{table.inputs[k], Sense::positive_unate, {}};
        ArcGroup negative{table.inputs[k], Sense::negative_unate, {}};
        for (unsigned vector = 0; vector < count; ++vector) {
            if (vector & (1u << k))
                continue;
            int low = table.at(vector);
            int high = table.at(vector | (1u << k));
            if (low == high)
                continue;
            SideState state;
            for (std::size_t other = 0; other < table.inputs.size(); ++other)
                if (other != k)
                    state[table.inputs[other]] = (vector >> other) & 1u;
            (high > low ? positive : negative).side_states.push_back(state);
        }
        if (!positive.side_states.empty())
            groups.push_back(positive);
        if (!negative.side_states.empty())
            groups.push_back(negative);
    }
    return groups;
}

std::string when_text(const SideState& state) {
    std::string out;
    for (const auto& [pin, value] : state)
        out += (out.empty() ? "" : "&") + (value ? pin : "!" + pin);
    return out;
}

std::string sdf_cond_text(const SideState& state) {
    std::string out;
    for (const auto& [pin, value] : state)
        out += (out.empty() ? "" : " && ") + pin + (value ? " == 1'b1" : " == 1'b0");
    return out;
}

}  // namespace apex::cell
