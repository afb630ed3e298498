// ==============================================================================
// dll.h : bring-up library of the DLL control logic
// ==============================================================================
#ifndef DLL_H
#define DLL_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// ------------------------------------------------------------------------------
// Return codes
// ------------------------------------------------------------------------------
typedef enum {
    DLL_OK            = 0,
    DLL_TIMEOUT       = 1,     // a register access got no answer
    DLL_BUS_ERROR     = 2,
    DLL_BAD_ARGUMENT  = 3,
    DLL_SEARCH_FAILED = 4,
    DLL_TRIM_FAILED   = 5,
    DLL_NO_LOCK       = 6,     // the poll count ran out before lock
    DLL_BUSY          = 7      // the poll count ran out with a command still running
} dll_status;

// ------------------------------------------------------------------------------
// Platform
// ------------------------------------------------------------------------------
// Each function returns 0 once the access has completed, DLL_TIMEOUT when the
// bus gave no answer and any other value on a bus error. Addresses are byte
// addresses, base included.
typedef int (*dll_read_function)(void *context, uint32_t address, uint32_t *value);
typedef int (*dll_write_function)(void *context, uint32_t address, uint32_t value);

typedef struct {
    void               *context;
    uint32_t            base;
    dll_read_function   read;
    dll_write_function  write;
} dll_device;

// ------------------------------------------------------------------------------
// State
// ------------------------------------------------------------------------------
typedef struct {
    uint8_t  locked;
    uint8_t  search_failed;
    uint8_t  trim_failed;
    uint8_t  trim_saturated;   // a stage held at code 0 or 15 in the last trim
    uint8_t  ref_lost;
    uint8_t  trim_busy;
    uint8_t  sweep_busy;
    uint8_t  alarm;
    uint8_t  sequencer;        // sequencer state, as STATUS.state
    uint8_t  band;
    uint8_t  strobe;
    uint8_t  command_clock;
    uint8_t  override;
    uint32_t events;           // INT_STATUS as read, masks in dll_regs.h
} dll_state;

// ------------------------------------------------------------------------------
// Functions
// ------------------------------------------------------------------------------
const char *dll_status_name(int status);
size_t      dll_register_words(void);

dll_status dll_power_up(const dll_device *device);
dll_status dll_cold_start(const dll_device *device, uint32_t polls);
dll_status dll_wait_lock(const dll_device *device, uint32_t polls);
dll_status dll_service_interrupt(const dll_device *device, uint32_t polls, uint32_t *events);

dll_status dll_set_strobe(const dll_device *device, unsigned position);
dll_status dll_sweep_strobe(const dll_device *device, unsigned dwell, uint32_t polls);
dll_status dll_hold_band(const dll_device *device, unsigned band);

dll_status dll_trim_request(const dll_device *device);
dll_status dll_trim_status(const dll_device *device, int *busy, int *saturated);

dll_status dll_read_state(const dll_device *device, dll_state *state);
dll_status dll_dump(const dll_device *device, uint32_t *words, size_t count);

#ifdef __cplusplus
}
#endif

#endif
