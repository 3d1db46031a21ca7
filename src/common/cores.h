// Cores this process may run on
#pragma once

namespace apex {

// CPUs in the process's affinity mask, as nproc counts them, so that taskset or a container's CPU set limits the
// workers; at least 1
int usable_cores();

// Workers for a requested count: the count itself, or every usable core when it is 0 or less
int worker_count(int requested);

}  // namespace apex
