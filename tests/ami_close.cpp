// AMI_Init then AMI_Close on accepted and refused calls, built with AddressSanitizer by tests/test_ami.py

#include <cstdio>
#include <cstring>
#include <vector>

extern "C" long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg);
extern "C" long AMI_Close(void *AMI_memory);

int main()
{
    struct Case {
        const char *parameters;
        long row_size;
        double bit_time;
    };
    const Case cases[] = {
        {"(nanpam4_tx (post_code 10))", 16, 500e-12},
        {"(nanpam4_tx (post_code 15))", 5, 500e-12},
        {"(nanpam4_tx (post_code 16))", 16, 500e-12},
        {"(nanpam4_tx (post_code 10)", 16, 500e-12},
        {"(other (post_code 1))", 16, 500e-12},
        {"(nanpam4_tx (post_code 3))", 16, 562.5e-12},
        {"(nanpam4_tx (post_code 3))", 4, 500e-12},
    };

    int failures = 0;
    for (const Case &c : cases) {
        // exactly row_size samples, so that any access past the row is caught
        std::vector<double> impulse(c.row_size);
        for (long n = 0; n < c.row_size; ++n)
            impulse[n] = 0.25 * (n % 5) - 0.5;
        std::vector<char> parameters(c.parameters, c.parameters + std::strlen(c.parameters) + 1);

        char *parameters_out = nullptr;
        char *msg = nullptr;
        void *handle = nullptr;
        long status = AMI_Init(impulse.data(), c.row_size, 0, 125e-12, c.bit_time, parameters.data(),
                               &parameters_out, &handle, &msg);
        if (handle == nullptr || msg == nullptr || parameters_out == nullptr) {
            std::printf("no handle, message or out parameters for %s\n", c.parameters);
            ++failures;
        } else {
            std::printf("%ld %s %s\n", status, parameters_out, msg);
        }
        AMI_Close(handle);
    }
    AMI_Close(nullptr);
    return failures;
}
