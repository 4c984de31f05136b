// nanpam4_tx algorithmic model: the post-cursor tap applied to the impulse in AMI_Init

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <new>
#include <string>
#include <vector>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

constexpr const char *model_name = "nanpam4_tx";
constexpr long post_code_max = 15;
constexpr double code_weight = 1.0 / 32.0;
constexpr double whole_tolerance = 1e-6;
constexpr int depth_limit = 32;

// what AMI_Init hands back lives here until AMI_Close
struct Session {
    std::string message;
    std::string parameters_out;
};

const char allocation_failed[] = "nanpam4_tx refused: out of memory";
const char no_handle[] = "nanpam4_tx refused: no memory handle";

struct Node {
    bool list = false;
    bool quoted = false;
    std::string text;
    std::vector<Node> items;
};

class Reader {
public:
    explicit Reader(const char *text) : text_(text) {}

    bool tree(Node &root, std::string &error)
    {
        skip_space();
        if (!list(root, 0, error))
            return false;
        skip_space();
        if (text_[position_] != '\0') {
            error = "text after the closing parenthesis at character " + std::to_string(position_);
            return false;
        }
        return true;
    }

private:
    const char *text_;
    size_t position_ = 0;

    static bool is_space(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r'; }
    static bool ends_atom(char c) { return c == '\0' || c == '(' || c == ')' || c == '"' || is_space(c); }

    void skip_space()
    {
        while (is_space(text_[position_]))
            ++position_;
    }

    bool list(Node &node, int depth, std::string &error)
    {
        if (depth > depth_limit) {
            error = "parameter tree nested deeper than " + std::to_string(depth_limit);
            return false;
        }
        if (text_[position_] != '(') {
            error = "expected '(' at character " + std::to_string(position_);
            return false;
        }
        ++position_;
        node.list = true;
        for (;;) {
            skip_space();
            char c = text_[position_];
            if (c == '\0') {
                error = "unbalanced parentheses";
                return false;
            }
            if (c == ')') {
                ++position_;
                break;
            }
            Node item;
            if (c == '(') {
                if (!list(item, depth + 1, error))
                    return false;
            } else if (c == '"') {
                size_t start = ++position_;
                while (text_[position_] != '"' && text_[position_] != '\0')
                    ++position_;
                if (text_[position_] == '\0') {
                    error = "unterminated string";
                    return false;
                }
                item.text.assign(text_ + start, position_ - start);
                item.quoted = true;
                ++position_;
            } else {
                size_t start = position_;
                while (!ends_atom(text_[position_]))
                    ++position_;
                item.text.assign(text_ + start, position_ - start);
            }
            node.items.push_back(std::move(item));
        }
        if (node.items.empty() || node.items.front().list) {
            error = "a branch without a name";
            return false;
        }
        return true;
    }
};

bool read_integer(const std::string &text, long &value)
{
    if (text.empty())
        return false;
    size_t first = (text[0] == '+' || text[0] == '-') ? 1 : 0;
    if (first == text.size())
        return false;
    for (size_t i = first; i < text.size(); ++i)
        if (text[i] < '0' || text[i] > '9')
            return false;
    errno = 0;
    value = std::strtol(text.c_str(), nullptr, 10);
    return errno == 0;
}

// the post code from the In string, or a reason for refusing it
bool read_post_code(const char *parameters, std::string &root_name, long &code, std::string &error)
{
    if (parameters == nullptr) {
        error = "no parameter string";
        return false;
    }
    Node root;
    if (!Reader(parameters).tree(root, error)) {
        error = "garbled parameter string (" + error + ")";
        return false;
    }
    root_name = root.items.front().text;
    if (root_name != model_name) {
        error = "parameter tree of " + root_name + ", not " + model_name;
        return false;
    }

    const Node *found = nullptr;
    for (size_t i = 1; i < root.items.size(); ++i) {
        const Node &item = root.items[i];
        if (!item.list) {
            error = "bare value " + item.text + " under the root";
            return false;
        }
        if (item.items.front().text != "post_code")
            continue;
        if (found != nullptr) {
            error = "post_code given twice";
            return false;
        }
        found = &item;
    }
    if (found == nullptr) {
        error = "no post_code in the parameters";
        return false;
    }

    if (found->items.size() != 2 || found->items[1].list || found->items[1].quoted) {
        error = "post_code takes exactly one integer";
        return false;
    }
    const std::string &value = found->items[1].text;
    if (!read_integer(value, code)) {
        error = "post_code " + value + " is not an integer";
        return false;
    }
    if (code < 0 || code > post_code_max) {
        error = "post_code " + value + " is outside 0 to " + std::to_string(post_code_max);
        return false;
    }
    return true;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// one UI in samples, which must be whole and inside the impulse
bool samples_per_ui(double sample_interval, double bit_time, long row_size, long &shift, std::string &error)
{
    if (!std::isfinite(sample_interval) || !std::isfinite(bit_time) || sample_interval <= 0 || bit_time <= 0) {
        error = "sample_interval and bit_time must be positive";
        return false;
    }
    double ratio = bit_time / sample_interval;
    double whole = std::round(ratio);
    if (whole < 1 || std::fabs(ratio - whole) > whole_tolerance * ratio) {
        error = "bit_time " + number(bit_time) + " s is not a whole number of samples of "
                + number(sample_interval) + " s (" + number(ratio) + " samples)";
        return false;
    }
    if (whole >= row_size) {
        error = "the impulse of " + std::to_string(row_size) + " samples is no longer than one UI of "
                + number(whole) + " samples";
        return false;
    }
    shift = static_cast<long>(whole);
    return true;
}

}  // namespace

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg)
{
    (void)aggressors;

    if (AMI_memory_handle == nullptr) {
        if (msg != nullptr)
            *msg = const_cast<char *>(no_handle);
        return 0;
    }

    // the handle owns the strings even when we refuse, so AMI_Close frees them
    Session *session = new (std::nothrow) Session;
    *AMI_memory_handle = session;
    if (session == nullptr) {
        if (msg != nullptr)
            *msg = const_cast<char *>(allocation_failed);
        return 0;
    }

    long status = 0;
    try {
        std::string root_name = model_name;
        std::string error;
        long code = 0;
        long shift = 0;

        if (impulse_matrix == nullptr || row_size < 1)
            error = "no impulse to process";
        else if (read_post_code(AMI_parameters_in, root_name, code, error))
            samples_per_ui(sample_interval, bit_time, row_size, shift, error);

        if (error.empty()) {
            // from the end backwards, so that h(t - UI) is still the input when it is read
            double tap = code * code_weight;
            for (long n = row_size - 1; n >= shift; --n)
                impulse_matrix[n] -= tap * impulse_matrix[n - shift];
            session->message = std::string(model_name) + ": post_code " + std::to_string(code)
                               + ", post-cursor tap -" + std::to_string(code) + "/32 one UI ("
                               + std::to_string(shift) + " samples) after the main cursor";
            status = 1;
        } else {
            session->message = std::string(model_name) + " refused: " + error;
        }
        session->parameters_out = "(" + root_name + ")";
    } catch (...) {
        status = 0;
        session->message.clear();
        session->parameters_out.clear();
    }

    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(session->parameters_out.c_str());
    if (msg != nullptr)
        *msg = const_cast<char *>(session->message.empty() ? allocation_failed : session->message.c_str());
    return status;
}

AMI_EXPORT long AMI_Close(void *AMI_memory)
{
    delete static_cast<Session *>(AMI_memory);
    return 1;
}
