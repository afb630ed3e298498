// ==============================================================================
// dll.c : bring-up library of the DLL control logic
// ==============================================================================

// The generated header checks its packing with C11's static_assert, which
// glibc's assert.h defines for a C99 build only with this feature macro.
#define _ISOC11_SOURCE

#include "dll.h"
#include "dll_regs.h"

#define OFFSET(name)             ((uint32_t) offsetof(dll_regs_t, name))
#define MASK(reg, field)         DLL_REGS__##reg##__##field##_bm
#define SHIFT(reg, field)        DLL_REGS__##reg##__##field##_bp
#define FIELD(word, reg, field)  (((word) & MASK(reg, field)) >> SHIFT(reg, field))
#define PLACE(value, reg, field) (((uint32_t) (value) << SHIFT(reg, field)) & MASK(reg, field))
#define LARGEST(reg, field)      (MASK(reg, field) >> SHIFT(reg, field))

#define SEQUENCER_OFF 0u           // STATUS.state of a stopped sequencer
#define START_POLLS   8u           // polls for a trim to start

#define ALL_EVENTS  (MASK(INT_STATUS, LOCK) | MASK(INT_STATUS, UNLOCK) | MASK(INT_STATUS, SEARCH_FAILED) | \
                     MASK(INT_STATUS, TRIM_FAILED) | MASK(INT_STATUS, REF_LOST) | MASK(INT_STATUS, TRIM_DONE) | \
                     MASK(INT_STATUS, SWEEP_DONE) | MASK(INT_STATUS, TRIM_SATURATED))
#define HOST_EVENTS (MASK(INT_ENABLE, UNLOCK) | MASK(INT_ENABLE, SEARCH_FAILED) | MASK(INT_ENABLE, TRIM_FAILED) | \
                     MASK(INT_ENABLE, REF_LOST))

static const char *const names[] = {
    [DLL_OK]            = "ok",
    [DLL_TIMEOUT]       = "timeout",
    [DLL_BUS_ERROR]     = "bus error",
    [DLL_BAD_ARGUMENT]  = "bad argument",
    [DLL_SEARCH_FAILED] = "search failed",
    [DLL_TRIM_FAILED]   = "trim failed",
    [DLL_NO_LOCK]       = "no lock",
    [DLL_BUSY]          = "busy",
};

// ------------------------------------------------------------------------------
// Register access
// ------------------------------------------------------------------------------
static int usable(const dll_device *device)
{
    return device != NULL && device->read != NULL && device->write != NULL;
}

static dll_status outcome(int result)
{
    if (result == 0)
        return DLL_OK;
    return result == DLL_TIMEOUT ? DLL_TIMEOUT : DLL_BUS_ERROR;
}

static dll_status get(const dll_device *device, uint32_t offset, uint32_t *value)
{
    return outcome(device->read(device->context, device->base + offset, value));
}

static dll_status put(const dll_device *device, uint32_t offset, uint32_t value)
{
    return outcome(device->write(device->context, device->base + offset, value));
}

// ------------------------------------------------------------------------------
// Waits
// ------------------------------------------------------------------------------
// A failed search is taken from its event, since STATUS.search_failed stays
// set from an earlier search until the sequencer leaves off after a start.
static dll_status wait_locked(const dll_device *device, uint32_t polls)
{
    uint32_t status, events;
    dll_status result;

    for (uint32_t poll = 0; poll < polls; poll++) {
        if ((result = get(device, OFFSET(status), &status)) != DLL_OK)
            return result;
        if (FIELD(status, STATUS, LOCKED) && !FIELD(status, STATUS, REF_LOST))
            return DLL_OK;
        if (FIELD(status, STATUS, SEARCH_FAILED)) {
            if ((result = get(device, OFFSET(int_status), &events)) != DLL_OK)
                return result;
            if (events & MASK(INT_STATUS, SEARCH_FAILED))
                return DLL_SEARCH_FAILED;
        }
    }
    return DLL_NO_LOCK;
}

static dll_status wait_stopped(const dll_device *device, uint32_t polls)
{
    uint32_t status;
    dll_status result;

    for (uint32_t poll = 0; poll < polls; poll++) {
        if ((result = get(device, OFFSET(status), &status)) != DLL_OK)
            return result;
        if (FIELD(status, STATUS, STATE) == SEQUENCER_OFF)
            return DLL_OK;
    }
    return DLL_BUSY;
}

// ------------------------------------------------------------------------------
// Names and sizes
// ------------------------------------------------------------------------------
const char *dll_status_name(int status)
{
    if (status < 0 || (size_t) status >= sizeof names / sizeof names[0] || names[status] == NULL)
        return "unknown";
    return names[status];
}

size_t dll_register_words(void)
{
    return sizeof(dll_regs_t) / sizeof(uint32_t);
}

// ------------------------------------------------------------------------------
// Start and lock
// ------------------------------------------------------------------------------
dll_status dll_power_up(const dll_device *device)
{
    dll_status result;

    if (!usable(device))
        return DLL_BAD_ARGUMENT;

    // events and alarm cleared
    if ((result = put(device, OFFSET(int_enable), 0)) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(control), MASK(CONTROL, CLEAR))) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(int_status), ALL_EVENTS)) != DLL_OK)
        return result;

    // interrupts and start
    if ((result = put(device, OFFSET(int_enable), HOST_EVENTS)) != DLL_OK)
        return result;
    return put(device, OFFSET(command), MASK(COMMAND, START));
}

// A running DLL is stopped before the override is released, so the band and
// trim codes never jump with the output gates open.
dll_status dll_cold_start(const dll_device *device, uint32_t polls)
{
    uint32_t control;
    dll_status result;

    if (!usable(device))
        return DLL_BAD_ARGUMENT;

    // running loop stopped
    if ((result = get(device, OFFSET(control), &control)) != DLL_OK)
        return result;
    if (FIELD(control, CONTROL, ENABLE)) {
        control &= ~(MASK(CONTROL, ENABLE) | MASK(CONTROL, CLEAR));
        if ((result = put(device, OFFSET(control), control)) != DLL_OK)
            return result;
        if ((result = wait_stopped(device, polls)) != DLL_OK)
            return result;
    }

    // override and events cleared
    if ((result = put(device, OFFSET(control), MASK(CONTROL, CLEAR))) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(int_status), ALL_EVENTS)) != DLL_OK)
        return result;

    // start and lock
    if ((result = put(device, OFFSET(command), MASK(COMMAND, START))) != DLL_OK)
        return result;
    return wait_locked(device, polls);
}

dll_status dll_wait_lock(const dll_device *device, uint32_t polls)
{
    if (!usable(device))
        return DLL_BAD_ARGUMENT;
    return wait_locked(device, polls);
}

// ------------------------------------------------------------------------------
// Interrupt
// ------------------------------------------------------------------------------
// Only the events read are written back, so an event that arrives between
// the read and the write stays pending.
dll_status dll_service_interrupt(const dll_device *device, uint32_t polls, uint32_t *events)
{
    uint32_t pending, control;
    dll_status result;

    if (!usable(device) || events == NULL)
        return DLL_BAD_ARGUMENT;
    *events = 0;

    // events read and cleared
    if ((result = get(device, OFFSET(int_status), &pending)) != DLL_OK)
        return result;
    *events = pending;
    if (pending == 0)
        return DLL_OK;
    if ((result = put(device, OFFSET(int_status), pending)) != DLL_OK)
        return result;
    if ((result = get(device, OFFSET(control), &control)) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(control), control | MASK(CONTROL, CLEAR))) != DLL_OK)
        return result;

    // relock after a loss
    if (pending & (MASK(INT_STATUS, REF_LOST) | MASK(INT_STATUS, UNLOCK))) {
        if ((result = wait_locked(device, polls)) != DLL_OK)
            return result;
    }

    // failures to report
    if (pending & MASK(INT_STATUS, SEARCH_FAILED))
        return DLL_SEARCH_FAILED;
    if (pending & MASK(INT_STATUS, TRIM_FAILED))
        return DLL_TRIM_FAILED;
    return DLL_OK;
}

// ------------------------------------------------------------------------------
// Strobe
// ------------------------------------------------------------------------------
dll_status dll_set_strobe(const dll_device *device, unsigned position)
{
    uint32_t word;
    dll_status result;

    if (!usable(device) || position > LARGEST(POSITION, WRS))
        return DLL_BAD_ARGUMENT;
    if ((result = get(device, OFFSET(position), &word)) != DLL_OK)
        return result;
    word = (word & ~MASK(POSITION, WRS)) | PLACE(position, POSITION, WRS);
    return put(device, OFFSET(position), word);
}

// The hardware walks the strobe through every position, dwell hk_clk cycles
// each, and returns it to POSITION.wrs.
dll_status dll_sweep_strobe(const dll_device *device, unsigned dwell, uint32_t polls)
{
    uint32_t status, events;
    dll_status result;

    if (!usable(device) || dwell == 0 || dwell > LARGEST(SWEEP, DWELL))
        return DLL_BAD_ARGUMENT;

    // sweep preconditions
    if ((result = get(device, OFFSET(status), &status)) != DLL_OK)
        return result;
    if (FIELD(status, STATUS, SWEEP_BUSY))
        return DLL_BUSY;
    if (!FIELD(status, STATUS, LOCKED))
        return DLL_NO_LOCK;

    // sweep command
    if ((result = put(device, OFFSET(int_status), MASK(INT_STATUS, SWEEP_DONE))) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(sweep), PLACE(dwell, SWEEP, DWELL))) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(command), MASK(COMMAND, SWEEP))) != DLL_OK)
        return result;

    // wait for the end
    for (uint32_t poll = 0; poll < polls; poll++) {
        if ((result = get(device, OFFSET(int_status), &events)) != DLL_OK)
            return result;
        if (events & MASK(INT_STATUS, SWEEP_DONE))
            return put(device, OFFSET(int_status), MASK(INT_STATUS, SWEEP_DONE));
    }
    return DLL_BUSY;
}

// ------------------------------------------------------------------------------
// Band override
// ------------------------------------------------------------------------------
// The override is set before the band is written, since BAND follows the
// logic's band until then.
dll_status dll_hold_band(const dll_device *device, unsigned band)
{
    uint32_t control;
    dll_status result;

    if (!usable(device) || band > LARGEST(BAND, INDEX))
        return DLL_BAD_ARGUMENT;
    if ((result = get(device, OFFSET(control), &control)) != DLL_OK)
        return result;
    control = (control | MASK(CONTROL, OVERRIDE)) & ~MASK(CONTROL, CLEAR);
    if ((result = put(device, OFFSET(control), control)) != DLL_OK)
        return result;
    return put(device, OFFSET(band), PLACE(band, BAND, INDEX));
}

// ------------------------------------------------------------------------------
// Spacing trim
// ------------------------------------------------------------------------------
// The logic takes a request only while locked with no trim running, so the
// request waits to see the trim start.
dll_status dll_trim_request(const dll_device *device)
{
    uint32_t status;
    dll_status result;

    if (!usable(device))
        return DLL_BAD_ARGUMENT;

    // trim preconditions
    if ((result = get(device, OFFSET(status), &status)) != DLL_OK)
        return result;
    if (FIELD(status, STATUS, TRIM_BUSY))
        return DLL_BUSY;
    if (!FIELD(status, STATUS, LOCKED))
        return DLL_NO_LOCK;

    // trim command
    if ((result = put(device, OFFSET(int_status), MASK(INT_STATUS, TRIM_DONE) | MASK(INT_STATUS, TRIM_FAILED) |
                                                  MASK(INT_STATUS, TRIM_SATURATED))) != DLL_OK)
        return result;
    if ((result = put(device, OFFSET(command), MASK(COMMAND, TRIM))) != DLL_OK)
        return result;

    // wait for the start
    for (uint32_t poll = 0; poll < START_POLLS; poll++) {
        if ((result = get(device, OFFSET(status), &status)) != DLL_OK)
            return result;
        if (FIELD(status, STATUS, TRIM_BUSY))
            return DLL_OK;
    }
    return DLL_TRIM_FAILED;
}

// A saturated trim is no failure: the stages held at an end code are
// flagged, and the others are trimmed.
dll_status dll_trim_status(const dll_device *device, int *busy, int *saturated)
{
    uint32_t status;
    dll_status result;

    if (!usable(device) || busy == NULL || saturated == NULL)
        return DLL_BAD_ARGUMENT;
    if ((result = get(device, OFFSET(status), &status)) != DLL_OK)
        return result;
    *busy      = (int) FIELD(status, STATUS, TRIM_BUSY);
    *saturated = (int) FIELD(status, STATUS, TRIM_SATURATED);
    return FIELD(status, STATUS, TRIM_FAILED) ? DLL_TRIM_FAILED : DLL_OK;
}

// ------------------------------------------------------------------------------
// State and dump
// ------------------------------------------------------------------------------
dll_status dll_read_state(const dll_device *device, dll_state *state)
{
    uint32_t status, events, position, band, control;
    dll_status result;

    if (!usable(device) || state == NULL)
        return DLL_BAD_ARGUMENT;
    if ((result = get(device, OFFSET(status), &status)) != DLL_OK ||
        (result = get(device, OFFSET(int_status), &events)) != DLL_OK ||
        (result = get(device, OFFSET(position), &position)) != DLL_OK ||
        (result = get(device, OFFSET(band), &band)) != DLL_OK ||
        (result = get(device, OFFSET(control), &control)) != DLL_OK)
        return result;

    state->locked         = (uint8_t) FIELD(status, STATUS, LOCKED);
    state->search_failed  = (uint8_t) FIELD(status, STATUS, SEARCH_FAILED);
    state->trim_failed    = (uint8_t) FIELD(status, STATUS, TRIM_FAILED);
    state->trim_saturated = (uint8_t) FIELD(status, STATUS, TRIM_SATURATED);
    state->ref_lost       = (uint8_t) FIELD(status, STATUS, REF_LOST);
    state->trim_busy      = (uint8_t) FIELD(status, STATUS, TRIM_BUSY);
    state->sweep_busy     = (uint8_t) FIELD(status, STATUS, SWEEP_BUSY);
    state->alarm          = (uint8_t) FIELD(status, STATUS, ALARM);
    state->sequencer      = (uint8_t) FIELD(status, STATUS, STATE);
    state->band           = (uint8_t) FIELD(band, BAND, INDEX);
    state->strobe         = (uint8_t) FIELD(position, POSITION, WRS);
    state->command_clock  = (uint8_t) FIELD(position, POSITION, CMD);
    state->override       = (uint8_t) FIELD(control, CONTROL, OVERRIDE);
    state->events         = events;
    return DLL_OK;
}

dll_status dll_dump(const dll_device *device, uint32_t *words, size_t count)
{
    dll_status result;

    if (!usable(device) || words == NULL || count < dll_register_words())
        return DLL_BAD_ARGUMENT;
    for (size_t index = 0; index < dll_register_words(); index++) {
        if ((result = get(device, (uint32_t) (index * sizeof(uint32_t)), &words[index])) != DLL_OK)
            return result;
    }
    return DLL_OK;
}
