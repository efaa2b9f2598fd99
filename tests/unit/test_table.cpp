#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <sstream>
#include <string>

#include "liberty/ast.hpp"
#include "liberty/table.hpp"
#include "liberty/write_table.hpp"
#include "support.hpp"

namespace lib = settle::liberty;

using support::error_of;

namespace {

// f(x, y) = x*x*y + 3*y + x on x in {1, 2, 4}, y in {0.5, 1, 2, 4}: not bilinear (x*x), and the four corners
// differ (f(1, 0.5) = 3, f(1, 4) = 17, f(4, 0.5) = 13.5, f(4, 4) = 80)
//
//            y = 0.5    1     2     4
//   x = 1        3      5     9    17      (4y + 1)
//   x = 2      5.5      9    16    30      (7y + 2)
//   x = 4     13.5     23    42    80      (19y + 4)
double f(double x, double y) { return x * x * y + 3 * y + x; }

lib::Table table_3x4() {
    lib::Table t;
    t.index_1 = {1, 2, 4};
    t.index_2 = {0.5, 1, 2, 4};
    for (double x : t.index_1)
        for (double y : t.index_2) t.values.push_back(f(x, y));
    return t;
}

const double eps = 1e-12;

}  // namespace

TEST(Table, FixtureHoldsTheHandValues) {
    lib::Table t = table_3x4();
    EXPECT_DOUBLE_EQ(t.at(0, 0), 3);
    EXPECT_DOUBLE_EQ(t.at(0, 3), 17);
    EXPECT_DOUBLE_EQ(t.at(1, 1), 9);
    EXPECT_DOUBLE_EQ(t.at(2, 0), 13.5);
    EXPECT_DOUBLE_EQ(t.at(2, 3), 80);
    t.at(1, 2) = 99;  // values[1 * 4 + 2]
    EXPECT_DOUBLE_EQ(t.values[6], 99);
}

TEST(Table, ExactlyOnGridPoints) {
    lib::Table t = table_3x4();
    for (std::size_t i = 0; i < t.index_1.size(); ++i)
        for (std::size_t j = 0; j < t.index_2.size(); ++j)
            EXPECT_NEAR(t.interpolate(t.index_1[i], t.index_2[j]), f(t.index_1[i], t.index_2[j]), eps) << i << "," << j;
    EXPECT_NEAR(t.interpolate(1, 0.5), 3, eps);
    EXPECT_NEAR(t.interpolate(4, 4), 80, eps);
    EXPECT_NEAR(t.interpolate(2, 1), 9, eps);
}

TEST(Table, OffGridInBothAxesFirstInterval) {
    lib::Table t = table_3x4();
    // x = 1.5 in [1, 2]: t1 = 0.5; y = 0.75 in [0.5, 1]: t2 = 0.5
    // corners 3 (1, 0.5), 5 (1, 1), 5.5 (2, 0.5), 9 (2, 1): the mean, (3 + 5 + 5.5 + 9) / 4 = 5.625
    EXPECT_NEAR(t.interpolate(1.5, 0.75), 5.625, eps);
    // the true function there is 2.25 * 0.75 + 2.25 + 1.5 = 5.4375: the table is not the function
    EXPECT_NEAR(f(1.5, 0.75), 5.4375, eps);
    // x = 1.25: t1 = 0.25; y = 0.6: t2 = 0.2
    // at x = 1: 3 + 0.2 * (5 - 3) = 3.4; at x = 2: 5.5 + 0.2 * (9 - 5.5) = 6.2; 3.4 + 0.25 * (6.2 - 3.4) = 4.1
    EXPECT_NEAR(t.interpolate(1.25, 0.6), 4.1, eps);
}

TEST(Table, OffGridInTheLastIntervalOfEachAxis) {
    lib::Table t = table_3x4();
    // x = 2.5 in [2, 4]: t1 = 0.25; y = 3.5 in [2, 4]: t2 = 0.75
    // at x = 2: 16 + 0.75 * (30 - 16) = 26.5; at x = 4: 42 + 0.75 * (80 - 42) = 70.5
    // 26.5 + 0.25 * (70.5 - 26.5) = 37.5
    EXPECT_NEAR(t.interpolate(2.5, 3.5), 37.5, eps);
    // swapping the weights would give 26.5 -> at t1 = 0.75: 26.5 + 0.75 * 44 = 59.5; make sure it is not that
    EXPECT_GT(std::fabs(t.interpolate(2.5, 3.5) - 59.5), 1);
    // last interval of x only: x = 3 (t1 = 0.5), y = 1.5 in [1, 2] (t2 = 0.5)
    // corners 9 (2, 1), 16 (2, 2), 23 (4, 1), 42 (4, 2): (9 + 16 + 23 + 42) / 4 = 22.5
    EXPECT_NEAR(t.interpolate(3, 1.5), 22.5, eps);
    // last interval of y only: x = 1.5 (t1 = 0.5), y = 3 in [2, 4] (t2 = 0.5)
    // corners 9 (1, 2), 17 (1, 4), 16 (2, 2), 30 (2, 4): (9 + 17 + 16 + 30) / 4 = 18
    EXPECT_NEAR(t.interpolate(1.5, 3), 18, eps);
}

TEST(Table, OnGridInOneAxisOnly) {
    lib::Table t = table_3x4();
    // y = 2 on the grid, x = 1.25 in [1, 2] (t1 = 0.25): 9 + 0.25 * (16 - 9) = 10.75
    EXPECT_NEAR(t.interpolate(1.25, 2), 10.75, eps);
    // x = 4, the last point, y = 1.5 in [1, 2]: 23 + 0.5 * (42 - 23) = 32.5
    EXPECT_NEAR(t.interpolate(4, 1.5), 32.5, eps);
}

TEST(Table, BeyondTheEdgeExtrapolatesFromTheOuterInterval) {
    lib::Table t = table_3x4();
    // x = 5 above [2, 4]: t1 = (5 - 2) / 2 = 1.5; y = 1: 9 + 1.5 * (23 - 9) = 30
    EXPECT_NEAR(t.interpolate(5, 1), 30, eps);
    // x = 0.5 below [1, 2]: t1 = -0.5; y = 2: 9 - 0.5 * (16 - 9) = 5.5
    EXPECT_NEAR(t.interpolate(0.5, 2), 5.5, eps);
    // y = 5 above [2, 4]: t2 = 1.5; x = 2: 16 + 1.5 * (30 - 16) = 37
    EXPECT_NEAR(t.interpolate(2, 5), 37, eps);
    // y = 0.25 below [0.5, 1]: t2 = -0.5; x = 1: 3 - 0.5 * (5 - 3) = 2
    EXPECT_NEAR(t.interpolate(1, 0.25), 2, eps);
    // both beyond: x = 5, y = 5, t1 = t2 = 1.5
    // at x = 2: 16 + 1.5 * 14 = 37; at x = 4: 42 + 1.5 * 38 = 99; 37 + 1.5 * (99 - 37) = 130
    EXPECT_NEAR(t.interpolate(5, 5), 130, eps);
    // below in x, inside in y: x = 0, t1 = -1 on [1, 2]; y = 0.75, t2 = 0.5 on [0.5, 1]
    // at x = 1: 4; at x = 2: 7.25; 4 - 1 * (7.25 - 4) = 0.75
    EXPECT_NEAR(t.interpolate(0, 0.75), 0.75, eps);
}

TEST(Table, OnePointAxesAreConstant) {
    // one point in index_1: the row of x = 2 (5.5, 9, 16, 30); y = 1.5: 9 + 0.5 * 7 = 12.5 whatever x is
    lib::Table row;
    row.index_1 = {2};
    row.index_2 = {0.5, 1, 2, 4};
    row.values = {5.5, 9, 16, 30};
    EXPECT_NEAR(row.interpolate(2, 1.5), 12.5, eps);
    EXPECT_NEAR(row.interpolate(100, 1.5), 12.5, eps);
    EXPECT_NEAR(row.interpolate(-3, 1.5), 12.5, eps);
    // beyond in the other axis still extrapolates: y = 5: 16 + 1.5 * 14 = 37
    EXPECT_NEAR(row.interpolate(7, 5), 37, eps);

    // one point in index_2: the column of y = 1 (5, 9, 23); x = 3: 9 + 0.5 * 14 = 16 whatever y is
    lib::Table column;
    column.index_1 = {1, 2, 4};
    column.index_2 = {1};
    column.values = {5, 9, 23};
    EXPECT_NEAR(column.interpolate(3, 1), 16, eps);
    EXPECT_NEAR(column.interpolate(3, -7), 16, eps);

    lib::Table point;
    point.index_1 = {0.1};
    point.index_2 = {0.2};
    point.values = {7};
    EXPECT_NEAR(point.interpolate(5, 5), 7, eps);
}

TEST(Table, OneVariableTable) {
    // no index_2: values[i] belongs to index_1[i]; 5, 9, 23 at 1, 2, 4
    lib::Table t;
    t.index_1 = {1, 2, 4};
    t.values = {5, 9, 23};
    EXPECT_NEAR(t.interpolate(1.5), 7, eps);       // 5 + 0.5 * 4
    EXPECT_NEAR(t.interpolate(3, 123), 16, eps);   // 9 + 0.5 * 14, x2 ignored
    EXPECT_NEAR(t.interpolate(5), 30, eps);        // 9 + 1.5 * 14
    EXPECT_NEAR(t.interpolate(0), 1, eps);         // 5 - 1 * 4
    EXPECT_NEAR(t.at(2, 0), 23, eps);
}

TEST(TableErrors, NonMonotonicIndex) {
    lib::Table t = table_3x4();
    t.index_1 = {1, 4, 2};
    EXPECT_NE(error_of([&] { t.interpolate(1.5, 1); }).find("index_1 is not strictly increasing"), std::string::npos);
    EXPECT_NE(error_of([&] { t.validate(); }).find("index_1"), std::string::npos);
    t.index_1 = {1, 2, 2};  // a repeated point
    EXPECT_FALSE(error_of([&] { t.validate(); }).empty());
    t = table_3x4();
    t.index_2 = {0.5, 2, 1, 4};
    EXPECT_NE(error_of([&] { t.interpolate(1.5, 1); }).find("index_2 is not strictly increasing"), std::string::npos);
}

TEST(TableErrors, EmptyIndex) {
    lib::Table t = table_3x4();
    t.index_1.clear();
    EXPECT_NE(error_of([&] { t.interpolate(1, 1); }).find("index_1 is empty"), std::string::npos);
    lib::Table empty;
    EXPECT_FALSE(error_of([&] { empty.validate(); }).empty());
}

TEST(TableErrors, ValuesDoNotFitTheGrid) {
    lib::Table t = table_3x4();
    t.values.pop_back();
    EXPECT_NE(error_of([&] { t.interpolate(1, 1); }).find("11 values for a grid of 3 x 4"), std::string::npos);
    t = table_3x4();
    t.values[5] = std::nan("");
    EXPECT_FALSE(error_of([&] { t.interpolate(1, 1); }).empty());
    t = table_3x4();
    t.index_2[1] = std::numeric_limits<double>::infinity();
    EXPECT_FALSE(error_of([&] { t.validate(); }).empty());
    t = table_3x4();
    EXPECT_FALSE(error_of([&] { t.interpolate(std::nan(""), 1); }).empty());
    EXPECT_FALSE(error_of([&] { t.at(3, 0); }).empty());
    EXPECT_FALSE(error_of([&] { t.at(0, 4); }).empty());
}

TEST(TableGroup, WritesIndicesAndRowsInLibraryUnits) {
    lib::Table t;
    t.index_1 = {0.01, 0.5, 1.5};
    t.index_2 = {0.0005, 0.162058};
    t.values = {0.2692208, 1.3109124, 0.4302250, 1.4692350, 0.5228102, 1.5599231};
    lib::Group g = lib::table_group("cell_rise", "del_1_7_7", t);
    EXPECT_EQ(g.type, "cell_rise");
    EXPECT_EQ(g.names, (std::vector<std::string>{"del_1_7_7"}));
    ASSERT_EQ(g.attributes.size(), 3u);
    EXPECT_EQ(g.attributes[0].name, "index_1");
    EXPECT_TRUE(g.attributes[0].complex);
    EXPECT_EQ(g.attributes[0].values, (std::vector<std::string>{"\"0.01, 0.5, 1.5\""}));
    EXPECT_EQ(g.attributes[1].name, "index_2");
    EXPECT_EQ(g.attributes[1].values, (std::vector<std::string>{"\"0.0005, 0.162058\""}));
    EXPECT_EQ(g.attributes[2].name, "values");
    EXPECT_EQ(g.attributes[2].values, (std::vector<std::string>{"\"0.2692208, 1.3109124\"", "\"0.430225, 1.469235\"",
                                                                "\"0.5228102, 1.5599231\""}));

    // written and read back, it gives the same group and the same table
    std::ostringstream s;
    lib::write(g, s);
    EXPECT_EQ(s.str(),
              "cell_rise (\"del_1_7_7\") {\n"
              "  index_1 (\"0.01, 0.5, 1.5\") ;\n"
              "  index_2 (\"0.0005, 0.162058\") ;\n"
              "  values (\"0.2692208, 1.3109124\", \\\n"
              "      \"0.430225, 1.469235\", \\\n"
              "      \"0.5228102, 1.5599231\") ;\n"
              "}\n");
    lib::Group back = lib::parse(s.str(), "table");
    EXPECT_TRUE(back == g);
    lib::Table u = lib::table_of(back);
    EXPECT_EQ(u.index_1, t.index_1);
    EXPECT_EQ(u.index_2, t.index_2);
    EXPECT_EQ(u.values, t.values);
}

TEST(TableGroup, OneVariableTableAndNumberFormat) {
    lib::Table t;
    t.index_1 = {0.01, 0.5, 1.5};
    t.values = {0.1686861, 0.8333333333333, 2.5};
    lib::Group g = lib::table_group("rise_constraint", "constraint_3_0_1", t);
    ASSERT_EQ(g.attributes.size(), 2u);
    EXPECT_EQ(g.attributes[0].name, "index_1");
    EXPECT_EQ(g.attributes[1].name, "values");
    // 10 significant digits
    EXPECT_EQ(g.attributes[1].values, (std::vector<std::string>{"\"0.1686861, 0.8333333333, 2.5\""}));
    lib::Table u = lib::table_of(g);
    EXPECT_TRUE(u.index_2.empty());
    EXPECT_NEAR(u.values[1], 0.8333333333, 1e-15);
}

TEST(TableGroup, InvalidTableIsAnError) {
    lib::Table t = table_3x4();
    t.index_1 = {1, 1, 2};
    std::string m = error_of([&] { lib::table_group("cell_fall", "del", t); });
    EXPECT_NE(m.find("cell_fall (del)"), std::string::npos) << m;
    t = table_3x4();
    t.values[0] = std::nan("");
    EXPECT_FALSE(error_of([&] { lib::table_group("cell_fall", "del", t); }).empty());
    lib::Group missing;
    missing.type = "cell_rise";
    missing.names = {"del"};
    EXPECT_NE(error_of([&] { lib::table_of(missing); }).find("no index_1"), std::string::npos);
}
