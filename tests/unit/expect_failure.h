// Failure that names a part of its message
#pragma once

#include <gtest/gtest.h>

#include <exception>
#include <string>

template <typename F>
void expectFailure(F body, const std::string& part) {
    try {
        body();
        FAIL() << "expected a failure naming " << part;
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}
