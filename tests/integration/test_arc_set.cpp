// Shipped arc set of typ_1p20V_25C against simulation
#include <gtest/gtest.h>

#include <cstdio>
#include <map>

#include "char/flow.h"
#include "kit/kit.h"
#include "liberty/tree.h"
#include "support.h"

using namespace cevtqa;

TEST(ArcSet, ShippedGroupsOfTheFiveCellsAgree) {
    characterise::Run run;
    run.options.corner = "typ_1p20V_25C";
    run.options.cells = {"sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_xnor2_1", "sg13g2_a221oi_1", "sg13g2_mux4_1"};
    run.options.runRoot = testing_support::runFolder("arc_set");
    run.options.workers = 2;
    run.kit = testing_support::openKit();
    run.corner = kit::cornerFromName(run.options.corner);
    std::string path = run.kit.shippedLiberty(run.options.corner);
    auto library = liberty::parseFile(path);
    run.header = liberty::readHeader(library, path);

    // Truth tables from the operating points, then the arcs
    characterise::readCells(run, library);
    characterise::operatingPoints(run);
    characterise::buildArcs(run);

    // Count the groups per cell and print every finding
    std::map<std::string, int> groups;
    for (const auto& group : run.groups) groups[run.cells[run.arcs[group.arc].cell].setup.name]++;
    for (const auto& [cell, count] : groups) std::printf("%s: %d timing groups\n", cell.c_str(), count);
    for (const auto& finding : run.findings)
        ADD_FAILURE() << finding.cell << " " << finding.relatedPin << " when " << finding.when << ": " << finding.finding
                      << " (" << finding.shipped << " against " << finding.simulated << ")";
    EXPECT_EQ(groups["sg13g2_a221oi_1"], 22);
    EXPECT_EQ(groups["sg13g2_mux4_1"], 14);
    EXPECT_EQ(groups["sg13g2_xnor2_1"], 6);
    EXPECT_EQ(groups["sg13g2_nand3_1"], 3);
    EXPECT_EQ(groups["sg13g2_inv_8"], 1);
    for (const auto& group : run.groups) EXPECT_TRUE(group.shipped);
}
