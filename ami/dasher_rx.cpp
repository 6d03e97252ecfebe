// DQ receive model

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <map>
#include <memory>
#include <mutex>
#include <string>
#include <vector>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

const char *const ROOT_NAME = "dasher_rx";
const int MAX_POLES = 3;
const int MAX_DELAY_UI = 100;
const double MAX_DELAY_SAMPLES = 1e7;   // bounds the delay line at 80 MB
const double MIN_SAMPLE = 1e-14;        // s
const double MAX_SAMPLES_PER_UI = 1e7;
const double MIN_BIT_TIME = 1e-12;      // s
const double MAX_BIT_TIME = 1e-6;       // s
const size_t MESSAGE_SIZE = 512;

struct Settings {
    int poles = 0;
    double tau = 0.0;     // s
    double delay = 0.0;   // s
};

// n identical first-order sections, each updated exactly over a step T with
// its input taken as linear over the step:
// y1 = a y0 + b u0 + c u1, a = exp(-T / tau), c = 1 - tau / T (1 - a), b = 1 - a - c
// At tau = 0 the update gives a = b = 0 and c = 1, so a section passes its input.
struct Step {
    double hold = 0.0;
    double from_input = 0.0;
    double to_input = 0.0;

    void setup(double tau, double step) {
        double rise = -std::expm1(-step / tau);
        hold = 1.0 - rise;
        to_input = 1.0 - tau / step * rise;
        from_input = rise - to_input;
    }
};

// The delay is D = (whole + share) T. Output n is the filter at t(n) - D:
// the sections run to sample j = n - whole - 1, and a partial step of
// (1 - share) T goes on from there, with the input still linear towards
// sample j + 1. This is exact where the sections are, so the delay never
// smooths the response.
class Receiver {
public:
    void setup(const Settings &settings, double step, double level) {
        poles_ = settings.poles;
        double samples = settings.delay / step;
        whole_ = static_cast<long>(std::floor(samples));
        reach_ = 1.0 - (samples - static_cast<double>(whole_));
        full_.setup(settings.tau, step);
        part_.setup(settings.tau, reach_ * step);
        last_input_ = level;
        for (double &value : state_) value = level;
        ring_.assign(static_cast<size_t>(whole_ + 2), level);
        next_ = 0;
    }

    double advance(double input) {
        long size = static_cast<long>(ring_.size());
        ring_[static_cast<size_t>(next_)] = input;
        double at = ring_[static_cast<size_t>((next_ + 1) % size)];
        double after = ring_[static_cast<size_t>((next_ + 2) % size)];
        next_ = (next_ + 1) % size;

        // Run the sections to sample j
        double from = last_input_;
        double to = at;
        last_input_ = at;
        for (int k = 0; k < poles_; ++k) {
            double old = state_[k];
            state_[k] = full_.hold * old + full_.from_input * from + full_.to_input * to;
            from = old;
            to = state_[k];
        }

        // Step part of the way to sample j + 1
        from = at;
        to = at + reach_ * (after - at);
        for (int k = 0; k < poles_; ++k) {
            double next = part_.hold * state_[k] + part_.from_input * from + part_.to_input * to;
            from = state_[k];
            to = next;
        }
        return to;
    }

private:
    int poles_ = 0;
    long whole_ = 0;
    double reach_ = 1.0;
    Step full_;
    Step part_;
    double last_input_ = 0.0;
    double state_[MAX_POLES] = {};
    std::vector<double> ring_;
    long next_ = 0;
};

struct Model {
    Settings settings;
    double step = 0.0;
    std::string message;
    std::string parameters_out;
    bool started = false;
    Receiver receiver;
};

// Live models

// The handle is a serial number, never an address, so a closed or foreign
// handle is refused even when a later model reuses the memory.
struct Registry {
    std::mutex lock;
    std::map<std::uintptr_t, std::shared_ptr<Model>> models;
    std::uintptr_t next = 1;
};

// Leave the registry undestroyed, so a tool that closes a model while the
// process exits does not meet a destroyed map.
Registry &registry() {
    static Registry *instance = new Registry;
    return *instance;
}

void *open_model(const std::shared_ptr<Model> &model) {
    Registry &live = registry();
    std::lock_guard<std::mutex> hold(live.lock);
    std::uintptr_t handle = live.next++;
    live.models[handle] = model;
    return reinterpret_cast<void *>(handle);
}

std::shared_ptr<Model> find_model(void *handle) {
    Registry &live = registry();
    std::lock_guard<std::mutex> hold(live.lock);
    auto entry = live.models.find(reinterpret_cast<std::uintptr_t>(handle));
    if (entry == live.models.end()) return nullptr;
    return entry->second;
}

bool close_model(void *handle) {
    // Free the model after the lock is released
    std::shared_ptr<Model> model;
    Registry &live = registry();
    std::lock_guard<std::mutex> hold(live.lock);
    auto entry = live.models.find(reinterpret_cast<std::uintptr_t>(handle));
    if (entry == live.models.end()) return false;
    model = entry->second;
    live.models.erase(entry);
    return true;
}

// Failure messages

// Compose failures in fixed buffers with no allocation, so a message can
// still be given after std::bad_alloc. Each stays valid until the same
// entry point fails again on the same thread.
thread_local char init_failure[MESSAGE_SIZE];
thread_local char wave_failure[MESSAGE_SIZE];
char no_parameters[] = "(dasher_rx)";

void compose(char *buffer, const char *head, const char *tail, const char *format, va_list values) {
    size_t used = static_cast<size_t>(std::snprintf(buffer, MESSAGE_SIZE, "%s", head));
    size_t room = MESSAGE_SIZE - used - std::strlen(tail);
    int written = std::vsnprintf(buffer + used, room, format, values);
    size_t end = used + (written < 0 ? 0 : std::min(static_cast<size_t>(written), room - 1));

    // Keep an exception's text from closing the quoted message
    for (; used < end; ++used)
        if (buffer[used] == '"') buffer[used] = '\'';
    std::snprintf(buffer + used, MESSAGE_SIZE - used, "%s", tail);
}

__attribute__((format(printf, 1, 2))) long init_fails(const char *format, ...) {
    va_list values;
    va_start(values, format);
    compose(init_failure, "dasher_rx: AMI_Init failed: ", "", format, values);
    va_end(values);
    return 0;
}

// GetWave's only text out is its parameter string, so the message goes there
// as a quoted value and the string still parses.
__attribute__((format(printf, 1, 2))) long wave_fails(const char *format, ...) {
    va_list values;
    va_start(values, format);
    compose(wave_failure, "(dasher_rx (Message \"dasher_rx: AMI_GetWave failed: ", "\"))", format, values);
    va_end(values);
    return 0;
}

const char *kind(double value) {
    return std::isnan(value) ? "NaN" : "an infinite value";
}

// Parameter string

struct Node {
    std::string name;
    std::vector<std::string> values;
    std::vector<Node> children;
};

class Reader {
public:
    explicit Reader(const char *text) : text_(text ? text : "") {}

    bool parse(Node &root, std::string &error) {
        skip_space();
        if (!node(root, error)) return false;
        skip_space();
        if (position_ < text_.size()) {
            error = "text follows the closing parenthesis of the parameter string";
            return false;
        }
        return true;
    }

private:
    std::string text_;
    size_t position_ = 0;

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    bool atom(std::string &value, std::string &error) {
        size_t start = position_;
        if (text_[position_] == '"') {
            size_t end = text_.find('"', position_ + 1);
            if (end == std::string::npos) {
                error = "unterminated string in the parameter string";
                return false;
            }
            value = text_.substr(start + 1, end - start - 1);
            position_ = end + 1;
            return true;
        }
        while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
               text_[position_] != '(' && text_[position_] != ')')
            ++position_;
        value = text_.substr(start, position_ - start);
        return true;
    }

    bool node(Node &result, std::string &error) {
        if (position_ >= text_.size() || text_[position_] != '(') {
            error = "the parameter string does not start with an opening parenthesis";
            return false;
        }
        ++position_;
        skip_space();
        if (position_ >= text_.size() || text_[position_] == '(' || text_[position_] == ')') {
            error = "a branch of the parameter string has no name";
            return false;
        }
        if (!atom(result.name, error)) return false;
        while (true) {
            skip_space();
            if (position_ >= text_.size()) {
                error = "the parameter string ends inside " + result.name;
                return false;
            }
            if (text_[position_] == ')') {
                ++position_;
                return true;
            }
            if (text_[position_] == '(') {
                Node child;
                if (!node(child, error)) return false;
                result.children.push_back(child);
            } else {
                std::string value;
                if (!atom(value, error)) return false;
                result.values.push_back(value);
            }
        }
    }
};

bool number(const Node &leaf, double &value, std::string &error) {
    if (leaf.values.size() != 1 || !leaf.children.empty()) {
        error = "parameter " + leaf.name + " must hold exactly one value";
        return false;
    }
    const char *text = leaf.values[0].c_str();
    char *end = nullptr;
    errno = 0;
    value = std::strtod(text, &end);
    if (end == text || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
        error = "parameter " + leaf.name + " is not a finite number: " + leaf.values[0];
        return false;
    }
    return true;
}

bool read_settings(const char *text, Settings &settings, std::string &error) {
    Node root;
    Reader reader(text);
    if (!reader.parse(root, error)) return false;
    if (root.name != ROOT_NAME) {
        error = "the parameter string is for " + root.name + ", not " + ROOT_NAME;
        return false;
    }
    if (!root.values.empty()) {
        error = "the parameter string holds a bare value: " + root.values[0];
        return false;
    }

    // Take every parameter once and refuse any other
    const int count = 3;
    const char *names[count] = {"poles", "tau_ps", "delay_ps"};
    double values[count] = {};
    bool found[count] = {};
    for (const Node &leaf : root.children) {
        int index = -1;
        for (int k = 0; k < count; ++k)
            if (leaf.name == names[k]) index = k;
        if (index < 0) {
            error = "unknown parameter " + leaf.name;
            return false;
        }
        if (found[index]) {
            error = "parameter " + leaf.name + " is given twice";
            return false;
        }
        if (!number(leaf, values[index], error)) return false;
        found[index] = true;
    }
    for (int k = 0; k < count; ++k) {
        if (!found[k]) {
            error = std::string("parameter ") + names[k] + " is missing";
            return false;
        }
    }

    // Check ranges
    if (values[0] != std::floor(values[0]) || values[0] < 1 || values[0] > MAX_POLES) {
        error = "parameter poles must be 1, 2 or 3";
        return false;
    }
    if (values[1] < 0) {
        error = "parameter tau_ps must not be negative";
        return false;
    }
    if (values[2] < 0) {
        error = "parameter delay_ps must not be negative";
        return false;
    }
    settings.poles = static_cast<int>(values[0]);
    settings.tau = values[1] * 1e-12;
    settings.delay = values[2] * 1e-12;
    return true;
}

std::string describe(const Model &model) {
    char text[200];
    std::snprintf(text, sizeof text,
                  "%s: %d pole(s) of %.3f ps, delay %.3f ps, sample interval %.4f ps", ROOT_NAME,
                  model.settings.poles, model.settings.tau * 1e12, model.settings.delay * 1e12,
                  model.step * 1e12);
    return text;
}


// Entry points

long initialize(double *impulse_matrix, long number_of_rows, long aggressors, double sample_interval,
                double bit_time, const char *parameters_in, char **parameters_out, void **memory_handle,
                char **message) {
    if (!memory_handle) return init_fails("no memory handle was passed");
    *memory_handle = nullptr;
    if (parameters_out) *parameters_out = no_parameters;

    // Check the call before any allocation
    if (!impulse_matrix) return init_fails("no impulse response was passed");
    if (number_of_rows < 1) return init_fails("the row size must be positive, not %ld", number_of_rows);
    if (aggressors < 0) return init_fails("the number of aggressors must not be negative, not %ld", aggressors);
    if (aggressors >= LONG_MAX / number_of_rows)
        return init_fails("the impulse matrix of %ld rows and %ld aggressors is too large", number_of_rows,
                          aggressors);
    if (!(sample_interval > 0) || !std::isfinite(sample_interval))
        return init_fails("the sample interval must be positive, not %g s", sample_interval);
    if (sample_interval < MIN_SAMPLE)
        return init_fails("the sample interval %g s is under 0.01 ps", sample_interval);
    if (!(bit_time > 0) || !std::isfinite(bit_time))
        return init_fails("the bit time must be positive, not %g s", bit_time);
    if (bit_time < MIN_BIT_TIME || bit_time > MAX_BIT_TIME)
        return init_fails("the bit time %g s lies outside 1 ps to 1 us", bit_time);
    if (bit_time / sample_interval > MAX_SAMPLES_PER_UI)
        return init_fails("the sample interval %g s gives more than 1e7 samples a UI", sample_interval);
    if (!parameters_in) return init_fails("no parameter string was passed");
    long size = (aggressors + 1) * number_of_rows;
    for (long k = 0; k < size; ++k)
        if (!std::isfinite(impulse_matrix[k]))
            return init_fails("the impulse response holds %s at sample %ld of column %ld", kind(impulse_matrix[k]),
                              k % number_of_rows, k / number_of_rows);

    // Read the parameters
    Settings settings;
    std::string error;
    if (!read_settings(parameters_in, settings, error)) return init_fails("%s", error.c_str());
    if (settings.delay > MAX_DELAY_UI * bit_time)
        return init_fails("parameter delay_ps must be below %d bit times", MAX_DELAY_UI);
    if (settings.delay / sample_interval > MAX_DELAY_SAMPLES)
        return init_fails("parameter delay_ps spans more than 1e7 samples");

    // Allocate both delay lines at full length before the matrix is touched.
    // The later setup calls reuse that memory, so the filtering cannot throw.
    auto model = std::make_shared<Model>();
    model->settings = settings;
    model->step = sample_interval;
    model->parameters_out = std::string("(") + ROOT_NAME + ")";
    model->message = describe(*model);
    model->receiver.setup(settings, sample_interval, 0.0);
    Receiver receiver;
    receiver.setup(settings, sample_interval, 0.0);
    void *handle = open_model(model);

    // Filter every column from rest
    for (long column = 0; column <= aggressors; ++column) {
        double *response = impulse_matrix + column * number_of_rows;
        receiver.setup(settings, sample_interval, 0.0);
        for (long k = 0; k < number_of_rows; ++k) response[k] = receiver.advance(response[k]);
    }

    *memory_handle = handle;
    if (parameters_out) *parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (message) *message = const_cast<char *>(model->message.c_str());
    return 1;
}

long get_wave(double *wave, long wave_size, double *clock_times, char **parameters_out, void *memory) {
    std::shared_ptr<Model> model = find_model(memory);
    if (!model) return wave_fails("the memory handle is not one that AMI_Init returned and AMI_Close left open");
    if (!wave) return wave_fails("no wave was passed");
    if (wave_size < 0) return wave_fails("the wave size must not be negative, not %ld", wave_size);
    for (long k = 0; k < wave_size; ++k)
        if (!std::isfinite(wave[k])) return wave_fails("the wave holds %s at sample %ld", kind(wave[k]), k);

    if (parameters_out) *parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (clock_times) clock_times[0] = -1.0;
    if (wave_size == 0) return 1;

    // Start settled at the first sample, as a waveform starts at its DC level
    if (!model->started) {
        model->receiver.setup(model->settings, model->step, wave[0]);
        model->started = true;
    }

    // Filter only. The DC level passes unchanged and the tool slices at its own threshold.
    for (long k = 0; k < wave_size; ++k) wave[k] = model->receiver.advance(wave[k]);
    return 1;
}

}  // namespace

AMI_EXPORT long AMI_Init(double *impulse_matrix, long number_of_rows, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **AMI_msg) {
    long result = 0;
    try {
        result = initialize(impulse_matrix, number_of_rows, aggressors, sample_interval, bit_time,
                            AMI_parameters_in, AMI_parameters_out, AMI_memory_handle, AMI_msg);
    } catch (const std::exception &error) {
        result = init_fails("%s", error.what());
    } catch (...) {
        result = init_fails("unknown exception");
    }
    if (!result && AMI_msg) *AMI_msg = init_failure;
    return result;
}

AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory) {
    long result = 0;
    try {
        result = get_wave(wave, wave_size, clock_times, AMI_parameters_out, AMI_memory);
    } catch (const std::exception &error) {
        result = wave_fails("%s", error.what());
    } catch (...) {
        result = wave_fails("unknown exception");
    }
    if (!result && AMI_parameters_out) *AMI_parameters_out = wave_failure;
    return result;
}

AMI_EXPORT long AMI_Close(void *AMI_memory) {
    try {
        return close_model(AMI_memory) ? 1 : 0;
    } catch (...) {
        return 0;
    }
}
