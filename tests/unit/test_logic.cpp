#include <gtest/gtest.h>

#include "recognise/logic.hpp"

using namespace settle::logic;

namespace {

bool eval(const std::string& text, const std::map<std::string, bool>& values)
{
    return Expression::parse(text).eval(values);
}

// the sum of products of an expression over the given variables
std::string minimal(const std::string& text, const std::vector<std::string>& vars)
{
    const Expression expression = Expression::parse(text);
    return sum_of_products(vars, [&](const std::vector<bool>& bits) {
        std::map<std::string, bool> values;
        for (std::size_t k = 0; k < vars.size(); ++k)
            values[vars[k]] = bits[k];
        return expression.eval(values);
    });
}

}

TEST(Logic, EvaluatesLibertyOperators)
{
    EXPECT_TRUE(eval("D", {{"D", true}}));
    EXPECT_FALSE(eval("!D", {{"D", true}}));
    EXPECT_FALSE(eval("D'", {{"D", true}}));
    EXPECT_TRUE(eval("A B", {{"A", true}, {"B", true}}));
    EXPECT_FALSE(eval("A B", {{"A", true}, {"B", false}}));
    EXPECT_FALSE(eval("A*B", {{"A", false}, {"B", true}}));
    EXPECT_TRUE(eval("A+B", {{"A", false}, {"B", true}}));
    EXPECT_FALSE(eval("A^B", {{"A", true}, {"B", true}}));
    EXPECT_TRUE(eval("1", {}));
    EXPECT_FALSE(eval("0", {}));
    EXPECT_TRUE(eval("(A)'", {{"A", false}}));

    const std::string mux = "(D&!SCE) | (SCD&SCE)";
    EXPECT_TRUE(eval(mux, {{"D", true}, {"SCD", false}, {"SCE", false}}));
    EXPECT_FALSE(eval(mux, {{"D", true}, {"SCD", false}, {"SCE", true}}));
    EXPECT_TRUE(eval(mux, {{"D", false}, {"SCD", true}, {"SCE", true}}));
}

TEST(Logic, Precedence)
{
    // not, then xor, then and, then or
    EXPECT_TRUE(eval("A | B & C", {{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(eval("!A B", {{"A", false}, {"B", true}}));
    EXPECT_FALSE(eval("!A B", {{"A", true}, {"B", true}}));
    EXPECT_FALSE(eval("A ^ B & C", {{"A", true}, {"B", true}, {"C", true}}));
    EXPECT_TRUE(eval("A ^ B & C", {{"A", true}, {"B", false}, {"C", true}}));
}

TEST(Logic, VariablesAreSortedAndUnique)
{
    EXPECT_EQ(Expression::parse("(SCE&SCD) | (D&!SCE) | 1").variables(),
              (std::vector<std::string>{"D", "SCD", "SCE"}));
}

TEST(Logic, UnboundNameFailsAtEval)
{
    const Expression expression = Expression::parse("A&B");
    EXPECT_THROW(expression.eval({{"A", true}}), Error);
}

TEST(Logic, GarbledTextFails)
{
    for (const char* text : {"", "A &", "(A", "A)", "A # B", "2A", "!", "A | | B", "10"})
        EXPECT_THROW(Expression::parse(text), Error) << text;
}

TEST(Logic, SumOfProducts)
{
    EXPECT_EQ(minimal("D", {"D"}), "D");
    EXPECT_EQ(minimal("!D", {"D"}), "!D");
    EXPECT_EQ(minimal("D | !D", {"D"}), "1");
    EXPECT_EQ(minimal("D & !D", {"D"}), "0");
    EXPECT_EQ(minimal("(SCE SCD) + (D SCE')", {"D", "SCD", "SCE"}), "(D&!SCE) | (SCD&SCE)");
    EXPECT_EQ(minimal("DE D + DE' IQ + D IQ", {"D", "DE", "IQ"}), "(D&DE) | (!DE&IQ)");
    EXPECT_EQ(minimal("A ^ B", {"A", "B"}), "(A&!B) | (!A&B)");

    // the consensus term B&C is no part of the minimal cover
    EXPECT_EQ(minimal("A&B | !A&C | B&C", {"A", "B", "C"}), "(A&B) | (!A&C)");

    // variables that do not matter drop out
    EXPECT_EQ(minimal("D", {"D", "SCD", "SCE"}), "D");
}

TEST(Logic, SumOfProductsMatchesEveryThreeInputFunction)
{
    // every function of three inputs: the cover must give the same table, and two runs the
    // same text
    const std::vector<std::string> vars{"A", "B", "C"};
    for (unsigned table = 0; table < 256; ++table) {
        const auto truth = [table](const std::vector<bool>& bits) {
            return ((table >> (bits[0] + 2 * bits[1] + 4 * bits[2])) & 1u) != 0;
        };
        const std::string text = sum_of_products(vars, truth);
        EXPECT_EQ(text, sum_of_products(vars, truth));
        const Expression expression = Expression::parse(text);
        for (unsigned state = 0; state < 8; ++state) {
            const std::vector<bool> bits{(state & 1u) != 0, (state & 2u) != 0, (state & 4u) != 0};
            EXPECT_EQ(expression.eval({{"A", bits[0]}, {"B", bits[1]}, {"C", bits[2]}}),
                      truth(bits))
                << text;
        }
    }
}

TEST(Logic, EquivalentIgnoresOrderAndForm)
{
    const Expression scan = Expression::parse("(D&!SCE) | (SCD&SCE)");
    EXPECT_TRUE(equivalent(scan, Expression::parse("(SCE SCD) + (SCE' D)")));
    EXPECT_TRUE(equivalent(scan, Expression::parse("SCD&SCE | !SCE&D | D&SCD")));
    EXPECT_FALSE(equivalent(scan, Expression::parse("(D&SCE) | (SCD&!SCE)")));
    EXPECT_FALSE(equivalent(scan, Expression::parse("D")));

    // different variable sets
    EXPECT_TRUE(equivalent(Expression::parse("A | A&B"), Expression::parse("A")));
    EXPECT_FALSE(equivalent(Expression::parse("IQ"), Expression::parse("IQ_N")));
}
