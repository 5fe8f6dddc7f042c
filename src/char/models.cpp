#include "models.hpp"

#include <filesystem>
#include <sstream>

#include "common.hpp"

namespace gasc::characteriser {

namespace {

std::string unquoted(const std::string &word) {
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

std::string absolute(const std::string &path, const std::filesystem::path &folder) {
    std::filesystem::path where(path);
    return (where.is_absolute() ? where : folder / where).lexically_normal().string();
}

}  // namespace

std::string model_section(const std::string &text, const std::string &file, const std::string &section) {
    std::filesystem::path folder = std::filesystem::absolute(file).parent_path();
    std::string wanted = lower(section);
    std::string kept;
    bool inside = false;
    int number = 0;
    std::istringstream lines(text);
    for (std::string raw; std::getline(lines, raw);) {
        ++number;
        std::string line = trim(raw);
        std::vector<std::string> words = split(line, " \t");
        std::string where = file + ":" + std::to_string(number) + ": ";
        std::string head = words.empty() ? "" : lower(words[0]);
        if (!inside) {
            inside = head == ".lib" && words.size() == 2 && lower(words[1]) == wanted;
            continue;
        }

        if (head == ".endl") {
            if (words.size() > 1 && lower(words[1]) != wanted)
                throw Error(where + "section " + section + " ends with " + line);
            return kept;
        }
        if (head == ".include" || head == ".inc") {
            if (words.size() != 2)
                throw Error(where + "an include needs exactly one path: " + line);
            kept += ".include \"" + absolute(unquoted(words[1]), folder) + "\"\n";
        } else if (head == ".lib") {
            if (words.size() != 3)
                throw Error(where + "a library reference needs a path and a section: " + line);
            kept += ".lib \"" + absolute(unquoted(words[1]), folder) + "\" " + words[2] + "\n";
        } else {
            kept += raw + "\n";
        }
    }
    throw Error(file + (inside ? ": section " + section + " has no .endl" : ": no section " + section));
}

std::string model_section(const std::string &file, const std::string &section) {
    return model_section(read_file(file), file, section);
}

}  // namespace gasc::characteriser
