// LEF area tests
#include "liberty/lef.h"
#include "liberty_support.h"

#include "common/error.h"

#include <gtest/gtest.h>

using namespace apex::liberty;
using namespace apex::liberty::testing;

TEST(LibertyLef, Inv4AreaAndUnknownMacro) {
    std::filesystem::path lef = kit_lef();
    ASSERT_FALSE(lef.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(std::filesystem::exists(lef)) << lef;

    report("inv_4 area is 2.3 * 2.72 = 6.256 um2");
    EXPECT_NEAR(lef_area(lef, "sky130_fd_sc_hd__inv_4"), 6.256, 1e-9);

    report("an unknown macro is an InputError");
    EXPECT_THROW(lef_area(lef, "sky130_fd_sc_hd__no_such_cell"), apex::InputError);
}
