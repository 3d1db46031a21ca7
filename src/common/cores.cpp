// Cores this process may run on
#include "common/cores.h"

#include <sched.h>
#include <thread>

namespace apex {

int usable_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0)
        return CPU_COUNT(&set);
    int online = static_cast<int>(std::thread::hardware_concurrency());
    return online > 0 ? online : 1;
}

int worker_count(int requested) {
    return requested > 0 ? requested : usable_cores();
}

}  // namespace apex
