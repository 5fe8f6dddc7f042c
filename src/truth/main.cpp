#include <iostream>

#include "relation.hpp"

using namespace gasc::truth;

namespace {

int usage() {
    std::cerr << "usage: gasc_truth table RELATION\n"
                 "       gasc_truth check RELATION FILE...\n"
                 "RELATION takes the inputs on the left and the outputs on the right, as 'x + y - z = 2c - s';\n"
                 "FILE is a stick file, a Liberty cell or a Verilog model\n";
    return 2;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc < 3)
        return usage();
    std::string command = argv[1];
    try {
        Relation relation = parse_relation(argv[2]);
        std::vector<Row> table = truth_table(relation);
        if (command == "table" && argc == 3) {
            std::cout << table_text(relation, table);
            return 0;
        }
        if (command != "check" || argc < 4)
            return usage();

        int failed = 0;
        for (int i = 3; i < argc; ++i) {
            std::vector<std::string> found = differences(relation, table, functions_of(argv[i]));
            for (const std::string &line : found)
                std::cerr << argv[i] << ": " << line << "\n";
            if (found.empty())
                std::cout << argv[i] << ": " << table.size() << " vectors agree with " << relation.text << "\n";
            else
                ++failed;
        }
        return failed ? 1 : 0;
    } catch (const std::exception &error) {
        std::cerr << "gasc_truth: " << error.what() << "\n";
        return 1;
    }
}
